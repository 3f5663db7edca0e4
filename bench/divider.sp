* divider bench

.include ../netlist/divider.sp
.include ../netlist/comparator.sp

.param vout0=3.0 vstep=0.05
.csparam vout0=3.0 vstep=0.05

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* output level, 50 mV steps with 1 ns edges
vsrc src 0 pwl(0 {vout0} 100n {vout0} 101n {vout0+vstep} 3.1u {vout0+vstep} 3.101u {vout0})
* 1 kohm source
xrs src vout vss rhigh w=2u l=1.37u b=0

xdut vout vfb vss divider

* comparator input as the tap load, clock stopped
xtie clkin vdd vss sg13g2_tiehi
xclk clk clkin vdd vss sg13g2_inv_1
xcmp clk inp vfb out vdd vss comparator
* VREF from 10 kohm
vref ref 0 0.6
xrref ref inp vss rhigh w=1u l=7u b=0

.control
set num_threads=1
save vout vfb vsrc#branch

* ratio and current at 3.0 V
op
let ratio = v(vout)/v(vfb)
let i_ua = -i(vsrc)*1e6
print ratio i_ua
echo "ratio = $&ratio"
echo "i_uA = $&i_ua"

* threshold, VOUT at VFB = 0.6 V
dc vsrc 2.90 3.05 1m
meas dc vth_v when v(vfb)=0.6
echo "vth_v = $&vth_v"

* settling of both steps to 1 % of the tap step
tran 0.1n 6.1u 0 1n
let up = 0.01*vstep/ratio
let vfb_hi = (vout0+vstep)/ratio
let vfb_lo = vout0/ratio
let err_up = abs(v(vfb)-vfb_hi)/up
let err_dn = abs(v(vfb)-vfb_lo)/up
meas tran t_up when err_up=1 cross=last from=100n to=3.1u
meas tran t_dn when err_dn=1 cross=last from=3.1u to=6.1u
let t_settle_ns = max(t_up-100.5n, t_dn-3.1005u)*1e9
echo "t_settle_ns = $&t_settle_ns"
.endc

.end
