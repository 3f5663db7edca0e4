* pump_core one-pulse bench, at nodes and ports

.include ../netlist/pump_core.sp
.include pulse_circuit.inc

.control
set num_threads=1
save vdd vo vod v(p1) v(p2) v(p3) v(p4) i(vout) voc
save xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.g1 xdut.g2 xdut.g3 xdut.go xdut.w3 xdut.wo xdut.wr
tran 0.2n 1.6u

* charge in the measured pulse
let tw1 = tlast - 5n
let tw2 = tlast + per - 5n
meas tran q_out integ i(vout) from=$&tw1 to=$&tw2
let q_out_pc = q_out * 1e12
echo q_out_pc = $&q_out_pc

* forward and reverse charge at the output port
* The port carries MO's current less the refill of n4 through MR. MR conducts
* only while go is low, in phase 1, when MO delivers, so its refill falls in
* the forward part and the reverse part is MO's (the start-up diode, the
* clamp and the well selectors are off at 3.0 V).
let iout_fwd = i(vout) * (i(vout) gt 0)
let iout_rev = -i(vout) * (i(vout) lt 0)
meas tran q_fwd_mo integ iout_fwd from=$&tw1 to=$&tw2
meas tran q_rev_mo integ iout_rev from=$&tw1 to=$&tw2
let q_mo_pc = q_fwd_mo * 1e12
let q_rev_mo_pc = q_rev_mo * 1e12
echo q_mo_pc = $&q_mo_pc
echo q_rev_mo_pc = $&q_rev_mo_pc
let q_rev_mo_pct = 100 * q_rev_mo / q_fwd_mo
echo q_rev_mo_pct = $&q_rev_mo_pct

* switch drops at the end of each transfer
let tb1 = tlast + tph - 0.5n
let tb2 = tlast + 2 * tph - 0.5n
meas tran vn1_b find v(xdut.n1) at=$&tb1
meas tran vn2_b find v(xdut.n2) at=$&tb1
meas tran vn3_b find v(xdut.n3) at=$&tb1
meas tran vo_b find v(vod) at=$&tb1
meas tran vdd_c find v(vdd) at=$&tb2
meas tran vn1_c find v(xdut.n1) at=$&tb2
meas tran vn2_c find v(xdut.n2) at=$&tb2
meas tran vn3_c find v(xdut.n3) at=$&tb2
let vsw_ms1_v = vdd_c - vn1_c
let vsw_ms2_v = vn1_b - vn2_b
let vsw_ms3_v = vn2_c - vn3_c
let vso_v = vn3_b - vo_b
echo vsw_ms1_v = $&vsw_ms1_v
echo vsw_ms2_v = $&vsw_ms2_v
echo vsw_ms3_v = $&vsw_ms3_v
echo vso_v = $&vso_v
meas tran vout_end_v find v(vo) at=$&tw2

* open-circuit level against the formula
meas tran voc_v max v(voc) from=1.5u to=1.6u
meas tran voc_prev max v(voc) from=1.4u to=1.5u
let voc_drift_mv = (voc_v - voc_prev) * 1000
echo voc_drift_mv = $&voc_drift_mv
let voc_formula_v = supply + 3 * supply * cfly / (cfly + cwire)
echo voc_formula_v = $&voc_formula_v
let ratio_eff = (voc_v - supply) / (3 * supply)
echo ratio_eff = $&ratio_eff

* largest hv device voltage
let hv_max_v = 0
foreach e v(xdut.g1)-v(xdut.n1) v(xdut.g1)-v(vdd) v(xdut.n1)-v(vdd) v(xdut.n1)-v(xdut.n2) v(xdut.g1)-v(xdut.n2) v(xdut.g2)-v(xdut.n2) v(xdut.g2)-v(xdut.n1) v(xdut.n2)-v(xdut.n3) v(xdut.g2)-v(xdut.n3) v(xdut.g3)-v(xdut.n2) v(xdut.g3)-v(xdut.n3) v(xdut.g3)-v(xdut.n1) v(xdut.n3)-v(xdut.w3) v(xdut.n2)-v(xdut.w3) v(xdut.go)-v(xdut.n3) v(xdut.go)-v(vod) v(xdut.n3)-v(vod) v(xdut.n3)-v(xdut.n4) v(xdut.go)-v(xdut.n4) v(xdut.go)-v(xdut.n2) v(vod)-v(xdut.wo) v(xdut.n3)-v(xdut.wo) v(xdut.n4)-v(vod) v(vod)-v(xdut.wr) v(xdut.n4)-v(xdut.wr) v(xdut.n2)-v(vdd) v(xdut.n3)-v(vdd) v(vdd)-v(vod)
  let stress = vecmax(abs($e))
  if stress > hv_max_v
    let hv_max_v = stress
  end
end
echo hv_max_v = $&hv_max_v
.endc

.end
