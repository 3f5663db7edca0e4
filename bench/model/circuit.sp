purepump on transistors at 40 uA in skip mode
.include ../../netlist/clock_gate.sp
.include ../../netlist/skip_ctrl_cosim.sp
.include ../stimulus.inc
.include ../supply_split.inc
.include ../skip_state.inc

.param iload=40u

* logic co-simulated from the skip-mode state: no figure of this deck is a
* supply power
.param logic_kit=0 logic_skip=1

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

* level select, a parameter of every whole-circuit deck: sel = 0 selects
* 3.0 V (the locked rows), 1 selects 3.3 V; through 1 kOhm like EN
.param sel=0
vsel sel_source 0 {sel*vdd}
rsel sel_source sel 1k

.save v(vout) i(vsense) v(xdut.gclk) i(vdivider)
.save v(vdd_drivers) i(vdd_drivers) v(vdd_core) i(vdd_core)
.save v(vdd_clock) i(vdd_clock) v(vdd_compare) i(vdd_compare)
* reltol 5e-4 in place of the configuration's 1e-4 takes a third off a run
* with the skip-control logic's kit cells in it, and moved the figures by
* under 0.1 mV and 0.1 % where compared; under Gear integration only, since
* trapezoidal start-up runs at fast stopped with "timestep too small"
* (doc/failures/skip_ctrl_simulation_time.md)
.options method=gear reltol=5e-4
.tran 0.2n 4u

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for XSPICE devices, the co-simulation's
* bridges: keep 7, as with kit cells, for the same figures in two thirds of
* the time points
set xtrtol=7
run
write circuit.raw
.endc
.end
