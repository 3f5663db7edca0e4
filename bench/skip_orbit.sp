purepump no-load skip orbit, the skip-state snapshot's source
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

.param iload=0

* logic co-simulated from the skip-mode state: no row reads this run's
* supply power, and the snapshot takes analog nodes only
.param logic_kit=0 logic_skip=1

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

* level select, a parameter of every whole-circuit deck: sel = 0 selects
* 3.0 V (the locked rows), 1 selects 3.3 V; through 1 kOhm like EN
.param sel=0
vsel sel_source 0 {sel*vdd}
rsel sel_source sel 1k

* The regulation bench at no load, run on until the skip periods have
* settled: python3 -m purepump.snapshot reads the last whole period and
* writes the analog .ic lines of skip_state.inc.
.param tstop=40u

* every node that holds charge: the core's labelled nets, the divider's
* string and tap, VREF and its decoupling, the output
.save v(vout) v(xdut.gclk) v(xdut.cmpclk) v(xdut.pump) v(xdut.enq) v(vref) v(vdd_core)
.save v(xdut.vfb) v(xdut.xdivider.t1) v(xdut.xdivider.t2) v(xdut.xdivider.t3)
.save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4)
.save v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.go)
.save v(xdut.xcore.m3) v(xdut.xcore.w3) v(xdut.xcore.wo) v(xdut.xcore.wr)
.options method=gear reltol=5e-4
.tran 0.2n {tstop}

.control
set num_threads=1
* keep trtol at 7 with the co-simulation's XSPICE bridges, as the
* regulation deck does
set xtrtol=7
run
write skip_orbit.raw
.endc
.end
