purepump regulation in skip mode
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include stimulus.inc
.include supply_split.inc
.include skip_state.inc
.if (logic_kit)
.include skip_registers.inc
.endif

* logic: kit cells at 40 uA, where the efficiency row judges supply power (at
* every corner and mismatch seed); elsewhere co-simulated from the skip-mode
* state, since kit cells double the run time. The load picks it here, with
* .if in clock_gate, as the rows' loads come from signoff.
.param logic_kit={abs(iload - 40u) < 1u} logic_skip=1

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

* at no load the window is the first whole skip period, 4.9 to 5.6 us long
* after 1.5 to 3.6 us of idling from the skip-state .ic; at load it holds
* ten or more after 0.5 us
.param tstop={iload < 1u ? 11u : 4u}

.save v(vout) i(vsense) v(xdut.gclk) i(vdivider) v(xdut.vfb) v(vref) v(xdut.pump)
.save v(vdd_drivers) i(vdd_drivers) v(vdd_core) i(vdd_core)
.save v(vdd_clock) i(vdd_clock) v(vdd_compare) i(vdd_compare)
* Gear integration: one mismatch sample stopped with "timestep too small"
* at the VREF node under the default trapezoidal rule
* reltol 5e-4 in place of the configuration's 1e-4 takes a third off a run
* with the skip-control logic's kit cells in it, and moved the figures by
* under 0.1 mV and 0.1 % where compared; under Gear integration only, since
* trapezoidal start-up runs at fast stopped with "timestep too small"
* (doc/failures/skip_ctrl_simulation_time.md)
.options method=gear reltol=5e-4
.tran 0.2n {tstop}

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for XSPICE devices, the co-simulation's
* bridges: keep 7, as with kit cells, for the same figures in two thirds of
* the time points
set xtrtol=7
run
write regulation.raw
.endc
.end
