purepump start-up from a discharged output at 40 uA
.include ../netlist/purepump.sp
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include fixture.inc

.param iload=40u clock_delay=10n

* logic co-simulated, from the reset state
.param logic_kit=0 logic_skip=0

* enable, low for the first 2 ns
* EN low clears the skip-control registers, as at power-on, so the run
* starts from a known state and not from a flip-flop balanced by the
* operating point; it rises before the first clock edge.
ven enable_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren enable_source en 1k

* level select, a parameter of every whole-circuit deck: sel = 0 selects
* 3.0 V (the locked rows), 1 selects 3.3 V; through 1 kOhm like EN
.param sel=0
vsel sel_source 0 {sel*vdd}
rsel sel_source sel 1k

* discharged output, supply already up
.ic v(vout)=0

* At SEL high the run stops at 12 us: 3.15 V came at 4.82 / 3.16 / 2.37 us
* (slow / tt / fast), then 3 us of settling and a window of whole skip
* periods of at least 4 us. The output still relaxes from its overshoot
* there: at slow its 1 us means fall from 3.36 to 3.33 V over the window,
* against 3.279 V in regulation at 40 uA. SEL low keeps the 20 us of its
* locked rows.
.param tstop={sel > 0.5 ? 12u : 20u}

.save v(vout) v(vdd) i(vdd) i(vsense) v(xdut.gclk)
.tran 0.2n {tstop}

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for XSPICE devices, the co-simulation's
* bridges: keep 7, as with kit cells, for the same figures in two thirds of
* the time points
set xtrtol=7
run
write startup.raw
.endc
.end
