pump_core under its plate drivers with its output open
.include ../../netlist/clock_gate.sp
.include ../../netlist/skip_ctrl_cosim.sp

* logic on kit cells
.param logic_kit=1 logic_skip=0

* the open output settles from below within about 1.2 us: the highest level
* in the last 0.2 us, and its rise between the last two tenths
.param tstart=1.31u tstop=1.51u
.csparam tstart={tstart} tstop={tstop} tmid={(tstart+tstop)/2}

* supplies, drivers apart
vdd_drivers vdd_drivers 0 {vdd}
vdd_core vdd_core 0 {vdd}

* 20 MHz clock with 1 ns edges through 1 kOhm; enable and pump request high
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock_source clk 1k
* EN is low for the first 2 ns, before the first clock edge, to clear the
* skip-control registers.
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en 1k
vpump pump_source 0 {vdd}
rpump pump_source pump 10k

* clock gate, drivers and core, 2.4 pF on the output
xgate clk en pump gclk enq cmpclk ready vdd_drivers 0 clock_gate
xphase gclk enq p1 p2 p3 p4 vdd_drivers 0 nov_gen
xcore vdd_core 0 p1 p2 p3 p4 out pump_core
xcap out 0 cap_cmim w=40u l=40u

* start below the open-circuit level: from above, the level falls only
* through leakage
.ic v(out)={3*vdd} v(xcore.n1)={vdd} v(xcore.n2)={2*vdd} v(xcore.n3)={2*vdd} v(xcore.n4)={4*vdd}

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
save out
tran 0.2n $&tstop

* open-circuit level and its rise over the last tenth
meas tran voc_v max v(out) from=$&tstart to=$&tstop
meas tran voc_first max v(out) from=$&tstart to=$&tmid
let voc_drift_mv = 1000 * (voc_v - voc_first)
echo voc_drift_mv = $&voc_drift_mv
.endc

.end
