* divider bench

.include ../netlist/divider.sp
.include ../netlist/comparator.sp

.param vout0=3.0 vstep=0.05
.csparam vout0=3.0 vstep=0.05 ratio_nominal=4.956

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* output level, 50 mV steps with 1 ns edges
vsrc src 0 pwl(0 {vout0} 100n {vout0} 101n {vout0+vstep} 3.1u {vout0+vstep} 3.101u {vout0})
* 100 ohm source, VOUT is a stiff node
xrs src vout vss rhigh w=10u l=0.6u b=0

xdut vout vfb vss divider

* comparator input as the tap load, clock stopped
xtie clkin vdd vss sg13g2_tiehi
xclk clk clkin vdd vss sg13g2_inv_1
xcmp clk inp vfb out vdd vss comparator
* VREF from 10 kohm
vref ref 0 0.6
xrref ref inp vss rhigh w=1u l=6.64u b=0

.control
set num_threads=1
save vout vfb vsrc#branch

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
.endc

.end
