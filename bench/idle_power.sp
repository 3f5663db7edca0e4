purepump input power at no load
.include ../netlist/purepump.sp
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include fixture.inc
.include skip_state.inc

.param iload=0

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

.save v(vout) v(vdd) i(vdd) i(vsense) v(xdut.gclk)
* the first whole skip period from the skip-state .ic, about 5.6 us long
* at tt, after 2.5 us of idling
* reltol 5e-4 in place of the configuration's 1e-4 takes a third off a run
* with the skip-control logic's kit cells in it, and moved the figures by
* under 0.1 mV and 0.1 % where compared; 1e-3 stopped runs with "timestep
* too small" (doc/failures/skip_ctrl_simulation_time.md)
.options reltol=5e-4
.tran 0.2n 11u

.control
set num_threads=1
run
write idle_power.raw
.endc
.end
