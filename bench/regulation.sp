purepump regulation in skip mode
.include ../netlist/clock_gate.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include stimulus.inc
.include supply_split.inc
.include skip_state.inc

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

* at no load a skip period lasts about 5 us at tt and 7 us at fast, and the
* window is the whole periods after the first; at load it holds ten or more
.param tstop={iload < 1u ? 16u : 4u}

.save v(vout) i(vsense) v(xdut.gclk) i(vdivider)
.save v(vdd_drivers) i(vdd_drivers) v(vdd_core) i(vdd_core)
.save v(vdd_clock) i(vdd_clock) v(vdd_compare) i(vdd_compare)
* Gear integration: one mismatch sample stopped with "timestep too small"
* at the VREF node under the default trapezoidal rule
.options method=gear
.tran 0.2n {tstop}

.control
set num_threads=1
run
write regulation.raw
.endc
.end
