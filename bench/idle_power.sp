purepump input power at no load
.include ../netlist/purepump.sp
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include fixture.inc
.include skip_state.inc
.include skip_registers.inc

.param iload=0

* logic on kit cells: this row judges supply power
.param logic_kit=1 logic_skip=1

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

* level select, a parameter of every whole-circuit deck: sel = 0 selects
* 3.0 V (the locked rows), 1 selects 3.3 V; through 1 kOhm like EN
.param sel=0
vsel sel_source 0 {sel*vdd}
rsel sel_source sel 1k

.save v(vout) v(vdd) i(vdd) i(vsense) v(xdut.gclk)
* the first whole skip period from the skip-state .ic, 6.95 us long at tt
* after 2.1 us of idling; the next burst at 9.06 us (bench/regulation.sp)
.tran 0.2n 9.5u

.control
set num_threads=1
run
write idle_power.raw
.endc
.end
