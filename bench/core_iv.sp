pump_core output current against a held output voltage
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp

* averaging window, 10 whole clock cycles after 0.5 us of settling
* Every output current is within 0.3 % of its mean over 1.51 to 2.51 us in
* a 2.51 us run of this bench at slow and at fast.
.param tstart=0.51u tstop=1.01u
.csparam tstart={tstart} tstop={tstop}

* logic co-simulated, from the reset state
.param logic_kit=0 logic_skip=0

* supply
vdd vdd 0 {vdd}

* 20 MHz clock with 1 ns edges, through 1 kOhm into the clock gate
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)

* enable and pump request held high
* EN is low for the first 2 ns, before the first clock edge, to clear the
* skip-control registers.
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
vpump pump_source 0 {vdd}

* one clock gate for every copy
* The skip-control logic is about 180 transistors, as many as a copy's
* plate driver and core, so the copies share one. Each copy gets
* the clock gate's GCLK through its own buf_2, the same cell that drives
* nov_gen in clock_gate.
rclock clock_source clk 1k
ren en_source en 1k
rpump pump_source pump 10k
xgate clk en pump gclk enq cmpclk ready vdd 0 clock_gate

* plate driver and core for each output level
* Each output is held by a source through a 0 V ammeter.
xfanout_0p3 gclk_0p3 gclk vdd 0 sg13g2_buf_2
xphase_0p3 gclk_0p3 enq p1_0p3 p2_0p3 p3_0p3 p4_0p3 vdd 0 nov_gen
xcore_0p3 vdd 0 p1_0p3 p2_0p3 p3_0p3 p4_0p3 out_0p3 pump_core
vout_0p3 out_0p3 hold_0p3 0
vhold_0p3 hold_0p3 0 0.3

xfanout_0p6 gclk_0p6 gclk vdd 0 sg13g2_buf_2
xphase_0p6 gclk_0p6 enq p1_0p6 p2_0p6 p3_0p6 p4_0p6 vdd 0 nov_gen
xcore_0p6 vdd 0 p1_0p6 p2_0p6 p3_0p6 p4_0p6 out_0p6 pump_core
vout_0p6 out_0p6 hold_0p6 0
vhold_0p6 hold_0p6 0 0.6

xfanout_1p0 gclk_1p0 gclk vdd 0 sg13g2_buf_2
xphase_1p0 gclk_1p0 enq p1_1p0 p2_1p0 p3_1p0 p4_1p0 vdd 0 nov_gen
xcore_1p0 vdd 0 p1_1p0 p2_1p0 p3_1p0 p4_1p0 out_1p0 pump_core
vout_1p0 out_1p0 hold_1p0 0
vhold_1p0 hold_1p0 0 1.0

xfanout_1p5 gclk_1p5 gclk vdd 0 sg13g2_buf_2
xphase_1p5 gclk_1p5 enq p1_1p5 p2_1p5 p3_1p5 p4_1p5 vdd 0 nov_gen
xcore_1p5 vdd 0 p1_1p5 p2_1p5 p3_1p5 p4_1p5 out_1p5 pump_core
vout_1p5 out_1p5 hold_1p5 0
vhold_1p5 hold_1p5 0 1.5

xfanout_2p0 gclk_2p0 gclk vdd 0 sg13g2_buf_2
xphase_2p0 gclk_2p0 enq p1_2p0 p2_2p0 p3_2p0 p4_2p0 vdd 0 nov_gen
xcore_2p0 vdd 0 p1_2p0 p2_2p0 p3_2p0 p4_2p0 out_2p0 pump_core
vout_2p0 out_2p0 hold_2p0 0
vhold_2p0 hold_2p0 0 2.0

xfanout_2p5 gclk_2p5 gclk vdd 0 sg13g2_buf_2
xphase_2p5 gclk_2p5 enq p1_2p5 p2_2p5 p3_2p5 p4_2p5 vdd 0 nov_gen
xcore_2p5 vdd 0 p1_2p5 p2_2p5 p3_2p5 p4_2p5 out_2p5 pump_core
vout_2p5 out_2p5 hold_2p5 0
vhold_2p5 hold_2p5 0 2.5

xfanout_2p85 gclk_2p85 gclk vdd 0 sg13g2_buf_2
xphase_2p85 gclk_2p85 enq p1_2p85 p2_2p85 p3_2p85 p4_2p85 vdd 0 nov_gen
xcore_2p85 vdd 0 p1_2p85 p2_2p85 p3_2p85 p4_2p85 out_2p85 pump_core
vout_2p85 out_2p85 hold_2p85 0
vhold_2p85 hold_2p85 0 2.85

xfanout_3p0 gclk_3p0 gclk vdd 0 sg13g2_buf_2
xphase_3p0 gclk_3p0 enq p1_3p0 p2_3p0 p3_3p0 p4_3p0 vdd 0 nov_gen
xcore_3p0 vdd 0 p1_3p0 p2_3p0 p3_3p0 p4_3p0 out_3p0 pump_core
vout_3p0 out_3p0 hold_3p0 0
vhold_3p0 hold_3p0 0 3.0

* operating point
* 1 GOhm from every node to ground: the core's switch gates and wells float in DC
.options rshunt=1e9

* Gear integration: with eight cores in one matrix the trapezoidal run at fast
* stopped at 1.7 us with a timestep too small at a clock buffer's input.
.options method=gear

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for XSPICE devices, the co-simulation's
* bridges: keep 7, as with kit cells, for the same figures in two thirds of
* the time points
set xtrtol=7
save i(vout_0p3) i(vout_0p6) i(vout_1p0) i(vout_1p5) i(vout_2p0) i(vout_2p5) i(vout_2p85) i(vout_3p0)
tran 0.2n $&tstop

* mean output current over whole cycles
let iout_min_ua = 1e6
meas tran q_0p3 integ i(vout_0p3) from=$&tstart to=$&tstop
let iout_0p3_ua = 1e6 * q_0p3 / (tstop - tstart)
echo iout_0p3_ua = $&iout_0p3_ua
if iout_0p3_ua < iout_min_ua
  let iout_min_ua = iout_0p3_ua
end
meas tran q_0p6 integ i(vout_0p6) from=$&tstart to=$&tstop
let iout_0p6_ua = 1e6 * q_0p6 / (tstop - tstart)
echo iout_0p6_ua = $&iout_0p6_ua
if iout_0p6_ua < iout_min_ua
  let iout_min_ua = iout_0p6_ua
end
meas tran q_1p0 integ i(vout_1p0) from=$&tstart to=$&tstop
let iout_1p0_ua = 1e6 * q_1p0 / (tstop - tstart)
echo iout_1p0_ua = $&iout_1p0_ua
if iout_1p0_ua < iout_min_ua
  let iout_min_ua = iout_1p0_ua
end
meas tran q_1p5 integ i(vout_1p5) from=$&tstart to=$&tstop
let iout_1p5_ua = 1e6 * q_1p5 / (tstop - tstart)
echo iout_1p5_ua = $&iout_1p5_ua
if iout_1p5_ua < iout_min_ua
  let iout_min_ua = iout_1p5_ua
end
meas tran q_2p0 integ i(vout_2p0) from=$&tstart to=$&tstop
let iout_2p0_ua = 1e6 * q_2p0 / (tstop - tstart)
echo iout_2p0_ua = $&iout_2p0_ua
if iout_2p0_ua < iout_min_ua
  let iout_min_ua = iout_2p0_ua
end
meas tran q_2p5 integ i(vout_2p5) from=$&tstart to=$&tstop
let iout_2p5_ua = 1e6 * q_2p5 / (tstop - tstart)
echo iout_2p5_ua = $&iout_2p5_ua
if iout_2p5_ua < iout_min_ua
  let iout_min_ua = iout_2p5_ua
end
meas tran q_2p85 integ i(vout_2p85) from=$&tstart to=$&tstop
let iout_2p85_ua = 1e6 * q_2p85 / (tstop - tstart)
echo iout_2p85_ua = $&iout_2p85_ua
if iout_2p85_ua < iout_min_ua
  let iout_min_ua = iout_2p85_ua
end
meas tran q_3p0 integ i(vout_3p0) from=$&tstart to=$&tstop
let iout_3p0_ua = 1e6 * q_3p0 / (tstop - tstart)
echo iout_3p0_ua = $&iout_3p0_ua

* least current from 0.3 to 2.85 V
echo iout_min_ua = $&iout_min_ua
.endc

.end
