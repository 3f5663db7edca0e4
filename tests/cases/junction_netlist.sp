* junction test netlist
.subckt cell a b c well iso d
xm1 a c b 0 sg13_hv_nmos w=1u l=0.45u
xm2 inner c a well sg13_hv_pmos w=2u l=0.45u
xm3 d c iso iso sg13_hv_nmos w=1u l=0.45u
.ends

xdut na nb nc nwell niso nd cell
.end
