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

* level select, a parameter of every whole-circuit deck: sel = 0 selects
* 3.0 V (the locked rows), 1 selects 3.3 V; through 1 kOhm like EN
.param sel=0
vsel sel_source 0 {sel*vdd}
rsel sel_source sel 1k

* At no load the window is the first whole skip period from the skip-state
* .ic, which stands 20 mV above the burst level. At SEL low the settled
* orbit's period is 6.5 / 6.9 / 5.5 us (slow / tt / fast) after 3.0 /
* 2.05 / 1.2 us of idling, so the next burst comes near 9.5 / 8.9 / 6.7 us;
* at SEL high 4.3 / 5.1 / 4.3 us after 2.65 / 1.85 / 1.1 us, the next
* burst near 6.9 / 6.9 / 5.4 us (skip_orbit runs of the snapshot). At 10 mV
* at slow and fast the first decision came below VREF, whose kickback
* relaxes while the clock waits, and the output pumped at the first clock
* edge. tt at SEL low keeps 11 us for the 16 seeds, whose thresholds spread
* either way. At load the window holds ten or more periods after 0.5 us.
.param tstop={iload < 1u ? (sel > 0.5 ? (vdd < 1.14 ? 7.6u : (vdd < 1.26 ? 7.6u : 6.1u)) : (vdd < 1.14 ? 10.1u : (vdd < 1.26 ? 11u : 7.4u))) : 4u}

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
* Without the 1 GOhm shunt on every node, the kit-cell run at fast and
* 20 uA stopped at 2.69 us with "timestep too small" at VREF under trtol 7,
* and finished with trtol = 1; that run now co-simulates its logic and
* finished under trtol 7 in 73 s. trtol = 1 on every run would take a
* third longer (doc/failures/bench_node_shunts.md)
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
