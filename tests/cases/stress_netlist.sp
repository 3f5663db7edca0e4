* stress test netlist
.subckt cell a b c well
xm1 a c b 0 sg13_hv_nmos w=1u l=0.45u
xm2 inner c a well sg13_hv_pmos
+ w=2u l=0.45u
xm3 inner b 0 0 sg13_lv_nmos w=1u l=0.13u
xinv b inner VDD 0 sg13g2_inv_1
.ends

xdut na nb nc nwell cell
vdd VDD 0 1.2
.end
