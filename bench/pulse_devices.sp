* pump_core one-pulse bench, device currents on the schematic

.include ../netlist/pump_core.sp
.include pulse_circuit.inc

.control
set num_threads=1
save vdd vo vod v(p1) v(p2) v(p3) v(p4) i(vout) voc
save xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.g1 xdut.g2 xdut.g3 xdut.go xdut.w3 xdut.wo xdut.wr
save @n.xdut.xms1.nsg13_hv_nmos[ids] @n.xdut.xms2.nsg13_hv_nmos[ids]
save @n.xdut.xms3.nsg13_hv_pmos[ids] @n.xdut.xmo.nsg13_hv_pmos[ids] @n.xdut.xmr.nsg13_hv_pmos[ids]
tran 0.2n 1.6u

* charge in the measured pulse
let tw1 = tlast - 5n
let tw2 = tlast + per - 5n
meas tran q_out integ i(vout) from=$&tw1 to=$&tw2
let q_out_pc = q_out * 1e12
echo q_out_pc = $&q_out_pc

* reverse charge per switch
* The kit's ids is a magnitude, so the direction is taken from the channel's Vds.
let ims1 = @n.xdut.xms1.nsg13_hv_nmos[ids]
let ims2 = @n.xdut.xms2.nsg13_hv_nmos[ids]
let ims3 = @n.xdut.xms3.nsg13_hv_pmos[ids]
let imo = @n.xdut.xmo.nsg13_hv_pmos[ids]
let rms1 = ims1 * ((v(vdd) - v(xdut.n1)) lt 0)
let rms2 = ims2 * ((v(xdut.n1) - v(xdut.n2)) lt 0)
let rms3 = ims3 * ((v(xdut.n2) - v(xdut.n3)) lt 0)
let rmo = imo * ((v(xdut.n3) - v(vod)) lt 0)
let fmo = imo - rmo
meas tran q_fwd_mo integ fmo from=$&tw1 to=$&tw2
meas tran q_rev_mo integ rmo from=$&tw1 to=$&tw2
meas tran q_rev_ms1 integ rms1 from=$&tw1 to=$&tw2
meas tran q_rev_ms2 integ rms2 from=$&tw1 to=$&tw2
meas tran q_rev_ms3 integ rms3 from=$&tw1 to=$&tw2
let q_mo_pc = q_fwd_mo * 1e12
let q_rev_mo_pc = q_rev_mo * 1e12
let q_rev_ms1_pc = q_rev_ms1 * 1e12
let q_rev_ms2_pc = q_rev_ms2 * 1e12
let q_rev_ms3_pc = q_rev_ms3 * 1e12
echo q_mo_pc = $&q_mo_pc
echo q_rev_mo_pc = $&q_rev_mo_pc
echo q_rev_ms1_pc = $&q_rev_ms1_pc
echo q_rev_ms2_pc = $&q_rev_ms2_pc
echo q_rev_ms3_pc = $&q_rev_ms3_pc
let q_rev_mo_pct = 100 * q_rev_mo / q_fwd_mo
echo q_rev_mo_pct = $&q_rev_mo_pct

* bootstrap refill through MR, from VOUT into n4
let imr = @n.xdut.xmr.nsg13_hv_pmos[ids]
meas tran q_mr integ imr from=$&tw1 to=$&tw2
let q_mr_pc = q_mr * 1e12
echo q_mr_pc = $&q_mr_pc
.endc

.end
