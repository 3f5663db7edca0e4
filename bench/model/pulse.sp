pump_core skip pulses from idle under its drivers, output held at 3.0 V
.include ../../netlist/clock_gate.sp
.include ../../netlist/skip_ctrl_cosim.sp

* logic on kit cells
.param logic_kit=1 logic_skip=0

* one gated pulse every five clock cycles; the third one is measured and the
* five idle cycles before the first give the idle current of the clock gate
* and the comparator
.param vhold=3.0
.param tfirst=310n per=250n
.csparam tfirst={tfirst} per={per} vhold={vhold} supply={vdd}
.csparam tend_transfer={tfirst+2*per+24.5n}

* supplies, one a block
vdd_drivers vdd_drivers 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vdd_compare vdd_compare 0 {vdd}

* 20 MHz clock with 1 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k

* pump request from 15 ns before a rising clock edge to 10 ns after it
vpump pump_source 0 pulse(0 {vdd} {tfirst-15n} 1n 1n 24n {per})
rpump pump_source pump 10k

* clock gate, drivers and core
xgate clk en pump gclk enq cmpclk ready vdd_clock 0 clock_gate
xphase gclk enq p1 p2 p3 p4 vdd_drivers 0 nov_gen
xcore vdd_core 0 p1 p2 p3 p4 out pump_core

* comparator on the comparator clock, tap above VREF, for the idle current
vref ref_source 0 0.6
rref ref_source vref 10k
vtap tap 0 0.62
xcompare cmpclk vref tap decision vdd_compare 0 comparator
vout out hold 0
vhold hold 0 {vhold}

* skip-mode idle state, phase 2, bootstrap enabled
* The skip-control registers as in skip mode (EN synchronised, ENQ set,
* READY set), each on its flip-flop's slave latch (net5, complement net2),
* as in the whole circuit's skip-state .ic; with ENQ low until the first
* pulse, the three pulses took 10.9, 21.7 and 17.9 pC at tt, not settled.
.ic v(xgate.xlogic.xen_meta.net5)={vdd} v(xgate.xlogic.xen_meta.net2)=0
.ic v(xgate.xlogic.xen_sync.net5)={vdd} v(xgate.xlogic.xen_sync.net2)=0
.ic v(xgate.xlogic.xenq.net5)={vdd} v(xgate.xlogic.xenq.net2)=0
.ic v(xgate.xlogic.xabove.net5)={vdd} v(xgate.xlogic.xabove.net2)=0
.ic v(xgate.xlogic.xbelow_1_.net5)=0 v(xgate.xlogic.xbelow_1_.net2)={vdd}
.ic v(xgate.xlogic.xbelow_2_.net5)=0 v(xgate.xlogic.xbelow_2_.net2)={vdd}
.ic v(xgate.xlogic.xready.net5)={vdd} v(xgate.xlogic.xready.net2)=0
.ic v(enq)={vdd} v(ready)={vdd}
.ic v(xcore.n1)={vdd} v(xcore.n2)={vhold-vdd/2} v(xcore.n3)={vhold-vdd/2} v(xcore.n4)={vhold+vdd}

* 1 TOhm from each of the core's switch gates and wells to ground, which
* float in DC, and from no other node, as in the whole-circuit benches
rshunt_g1 xcore.g1 0 1e12
rshunt_g2 xcore.g2 0 1e12
rshunt_g3 xcore.g3 0 1e12
rshunt_go xcore.go 0 1e12
rshunt_m3 xcore.m3 0 1e12
rshunt_w3 xcore.w3 0 1e12
rshunt_wo xcore.wo 0 1e12
rshunt_wr xcore.wr 0 1e12
.options method=gear

.control
set num_threads=1
save i(vout) i(vdd_drivers) i(vdd_core) i(vdd_clock) i(vdd_compare) clk gclk cmpclk xcore.n3
tran 0.2n 1.06u
write pulse.raw

* output switch drop at the end of the measured transfer
meas tran vn3_end find v(xcore.n3) at=$&tend_transfer
let vso_v = vn3_end - vhold
echo vso_v = $&vso_v

.endc

.end
