divider and comparator of the regulation loop, trip points, decision time and level select

* VOUT held above the threshold for 2 us with the tap started at its divided
* level, then a slow ramp down and up through the threshold (2.5 mV at VOUT a
* cycle) for the trip points, then a ramp down at the droop of 40 uA on
* 200 pF (10 mV a cycle) for the decision time; levels 70 mV either side of
* the divider's threshold, set after the op
.param vcenter=2.974 vhigh={vcenter+0.07} vlow={vcenter-0.07} vtap={vhigh/4.956}
.param tsettle=2u tslow=2.8u tfast=0.7u
.csparam tsettle={tsettle} tslow={tslow} tfast={tfast}
.csparam tend={tsettle+2*tslow+0.6u+tfast+0.3u}
.csparam vdd_level={vdd}

* supplies, clock driver apart
vdd_compare vdd_compare 0 {vdd}
vdd_clock vdd_clock 0 {vdd}

* comparator clock, rising 9 ns after the falling pump clock, 1 ns edges
* through 1 kOhm into an inv_1 as in the clock gate
vclock clock_source 0 pulse({vdd} 0 {35n+9n} 1n 1n 24n 50n)
rclock clock_source clock_in 1k
xclock cmpclk clock_in vdd_clock 0 sg13g2_inv_1

* 0.6 V reference through 10 kOhm
vref ref_source 0 0.6
rref ref_source vref 10k

* VOUT: settle high, slow ramp down and up, hold, fast ramp down
vsource vsource 0 pwl(0 {vhigh}
+ {tsettle} {vhigh} {tsettle+tslow} {vlow} {tsettle+2*tslow} {vhigh}
+ {tsettle+2*tslow+0.6u} {vhigh} {tsettle+2*tslow+0.6u+tfast} {vlow}
+ {tsettle+2*tslow+0.9u+tfast} {vlow})
vout vsource vout 0

* level select through the kit buffer that drives the switch's gate in the
* top cell; low (3.0 V) for the trip ramps
vsel sel_in 0 0
xsel sel sel_in vdd_clock 0 sg13g2_buf_1

* loop: divider into the comparator, whose output drives an and2 input as in
* the clock gate
xdivider vout vfb sel 0 divider
xcompare cmpclk vref vfb pump vdd_compare 0 comparator
xload gate pump vdd_clock vdd_clock 0 sg13g2_and2_1

* comparator latch set against pumping, the tap at its divided level
.ic v(pump)=0 v(xcompare.outb)={vdd} v(xcompare.outp)=0 v(xcompare.outn)={vdd}
.ic v(vfb)={vtap} v(vref)=0.6

.options method=gear

.control
set num_threads=1

* divider ratio and resistance, no clock
op
let ratio = v(vout)/v(vfb)
let r_divider_mohm = v(vout)/i(vout)/1e6
echo ratio = $&ratio
set ratio_low = $&ratio
echo r_divider_mohm = $&r_divider_mohm

* levels about the divider's own threshold: no node shunt here, as in the
* whole-circuit benches, so OFFSET is the comparator's and the loop's
let vcenter = 0.6 * ratio
let vtap = (vcenter + 0.07) / ratio
alterparam vcenter = $&vcenter
alterparam vtap = $&vtap
reset

save cmpclk pump vout vfb vref
tran 0.1n $&tend 0 0.5n
write loop.raw

* SEL high (3.3 V): ratio and resistance at 3.3 V, no clock
alter vsel dc = $&vdd_level
alter @vsource[pwl] = [ 0 3.3 1u 3.3 ]
save vout vfb vout#branch
op
let ratio_sel1 = v(vout)/v(vfb)
let r_divider_sel1_mohm = v(vout)/i(vout)/1e6
echo ratio_sel1 = $&ratio_sel1
set ratio_high = $&ratio_sel1
echo r_divider_sel1_mohm = $&r_divider_sel1_mohm

* Level changes with VOUT held at 3.0 V and the comparator clock stopped
* (comparator in reset, its input the tap's load): SEL rising at 0.2 us
* from the divided level at SEL low, where the switched capacitor shares
* the tap down; SEL falling at 0.2 us from the divided level at SEL high,
* where the tap can only rise with the divider's time constant (design
* review D18), run on to twice that time constant at slow
let vtap = 3.0 / $ratio_low
alterparam vtap = $&vtap
reset
alter @vsource[pwl] = [ 0 3.0 1u 3.0 ]
alter @vclock[pulse] = [ $&vdd_level $&vdd_level 0 1n 1n 24n 50n ]
alter @vsel[pwl] = [ 0 0 200n 0 201n $&vdd_level ]
save vout vfb sel
tran 0.1n 0.5u 0 1n
write loop_sel_rise.raw

let vtap = 3.0 / $ratio_high
alterparam vtap = $&vtap
reset
alter @vsource[pwl] = [ 0 3.0 16u 3.0 ]
alter @vclock[pulse] = [ $&vdd_level $&vdd_level 0 1n 1n 24n 50n ]
alter @vsel[pwl] = [ 0 $&vdd_level 200n $&vdd_level 201n 0 ]
save vout vfb sel
tran 1n 16u 0 5n
write loop_sel_fall.raw
.endc

.end
