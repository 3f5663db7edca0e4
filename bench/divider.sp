* divider bench

.include ../netlist/divider.sp
.include ../netlist/comparator.sp

.param vout0=3.0 vstep=0.05
.csparam vout0=3.0 vstep=0.05 ratio_nominal=4.956 ratio_nominal_sel=5.456 vdd_level={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* output level, 50 mV steps with 1 ns edges
vsrc src 0 pwl(0 {vout0} 100n {vout0} 101n {vout0+vstep} 3.1u {vout0+vstep} 3.101u {vout0})
* 100 ohm source, VOUT is a stiff node
xrs src vout vss rhigh w=10u l=0.6u b=0

* SEL through the kit buffer that drives the switch's gate in the top cell
vsel selin 0 0
xselbuf sel selin vdd vss sg13g2_buf_1
xdut vout vfb sel vss divider

* comparator input as the tap load, clock stopped
xtie clkin vdd vss sg13g2_tiehi
xclk clk clkin vdd vss sg13g2_inv_1
xcmp clk inp vfb out vdd vss comparator
* VREF from 10 kohm
vref ref 0 0.6
xrref ref inp vss rhigh w=1u l=6.64u b=0

.control
set num_threads=1
save vout vfb vsrc#branch xdut.sw

* SEL low (3.0 V): the locked rows' figures
* ratio and current at 3.0 V
op
let ratio = v(vout)/v(vfb)
let i_ua = -i(vsrc)*1e6
echo "ratio = $&ratio"
set ratio_dc = $&ratio
let ratio_error_pct = 100*(ratio/ratio_nominal - 1)
echo "ratio_error_pct = $&ratio_error_pct"
echo "i_uA = $&i_ua"

* threshold, VOUT at VFB = 0.6 V
dc vsrc 2.90 3.05 1m
meas dc vth_v find v(vout) when v(vfb)=0.6
let vth_error_mv = 1000*(vth_v - 0.6*ratio_nominal)
echo "vth_error_mv = $&vth_error_mv"

* settling of both steps to 1 % of the tap step
tran 0.1n 6.1u 0 0.2n
let band = 0.01*vstep/$ratio_dc
let vout_hi = vecmax((time gt 2.9u) * (time lt 3.09u) * v(vout))
let vout_lo = vecmax((time gt 5.9u) * v(vout))
let err_up = abs(v(vfb)-vout_hi/$ratio_dc)/band
let err_dn = abs(v(vfb)-vout_lo/$ratio_dc)/band
let win_up = (time gt 100n) * (time lt 3.1u)
let win_dn = time gt 3.1u
let t_up = vecmax(win_up * (err_up gt 1) * time) - 100.5n
let t_dn = vecmax(win_dn * (err_dn gt 1) * time) - 3.1005u
let t_settle_ns = max(t_up, t_dn)*1e9
echo "t_settle_ns = $&t_settle_ns"
* tap error 100 ns after the upward step, in per cent of the tap step
meas tran v_early find v(vfb) at=200.5n
let err_early_pct = 100*abs(v_early - vout_hi/$ratio_dc)/(vstep/$ratio_dc)
echo "err_early_pct = $&err_early_pct"

* off switch at SEL low: its leakage is drawn from the tap through the
* 8-unit string (2.4 Mohm at tt), so the string's drop gives it; as a ratio
* error it is that current through Rt || Rb (0.807 units) against the tap
op
let v_string = v(vfb) - v(xdut.sw)
let leak_error_pct = 100*(v_string/8)*0.807/v(vfb)
echo "leak_error_pct = $&leak_error_pct"

* SEL high (3.3 V): the same figures against 5.456, prefixed sel1_
alter vsel dc = $&vdd_level
op
let ratio = v(vout)/v(vfb)
let i_ua = -i(vsrc)*1e6
echo "sel1_ratio = $&ratio"
set ratio_dc = $&ratio
let ratio_error_pct = 100*(ratio/ratio_nominal_sel - 1)
echo "sel1_ratio_error_pct = $&ratio_error_pct"
echo "sel1_i_uA = $&i_ua"
* on switch: its drop raises the switched string's bottom above VSS, a
* ratio error of (Vsw/VFB) x (Rt || Rb || Rp)/Rp = 0.091 x Vsw/VFB
let ron_error_pct = 100*0.091*v(xdut.sw)/v(vfb)
echo "sel1_ron_error_pct = $&ron_error_pct"

dc vsrc 3.20 3.35 1m
meas dc vth_sel_v find v(vout) when v(vfb)=0.6
let vth_error_mv = 1000*(vth_sel_v - 0.6*ratio_nominal_sel)
echo "sel1_vth_error_mv = $&vth_error_mv"

tran 0.1n 6.1u 0 0.2n
let band = 0.01*vstep/$ratio_dc
let vout_hi = vecmax((time gt 2.9u) * (time lt 3.09u) * v(vout))
let vout_lo = vecmax((time gt 5.9u) * v(vout))
let err_up = abs(v(vfb)-vout_hi/$ratio_dc)/band
let err_dn = abs(v(vfb)-vout_lo/$ratio_dc)/band
let win_up = (time gt 100n) * (time lt 3.1u)
let win_dn = time gt 3.1u
let t_up = vecmax(win_up * (err_up gt 1) * time) - 100.5n
let t_dn = vecmax(win_dn * (err_dn gt 1) * time) - 3.1005u
let t_settle_ns = max(t_up, t_dn)*1e9
echo "sel1_t_settle_ns = $&t_settle_ns"
meas tran v_early_sel find v(vfb) at=200.5n
let err_early_pct = 100*abs(v_early_sel - vout_hi/$ratio_dc)/(vstep/$ratio_dc)
echo "sel1_err_early_pct = $&err_early_pct"

* SEL rising at 100 ns with VOUT held at 3.0 V: the switched capacitor
* shares the tap down at once. The tap 100 ns later against its level under
* the new ratio, in per cent of its step (about 55 mV)
alter @vsrc[pwl] = [ 0 3.0 1u 3.0 ]
alter @vsel[pwl] = [ 0 0 100n 0 101n $&vdd_level ]
tran 0.1n 1u 0 0.2n
meas tran v_tap0 find v(vfb) at=99n
meas tran v_tap1 find v(vfb) at=200n
meas tran v_tap_end find v(vfb) at=1u
let tap_target = 3.0/$ratio_dc
let tap_step_mv = 1000*(v_tap0 - v_tap1)
echo "sel1_tap_step_mv = $&tap_step_mv"
let err_sel_pct = 100*(v_tap1 - tap_target)/(v_tap0 - tap_target)
echo "sel1_err_sel_pct = $&err_sel_pct"
.endc

.end
