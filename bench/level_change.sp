purepump level change 3.0 V to 3.3 V and back at 40 uA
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

.param iload=40u

* logic co-simulated from the skip-mode state: no row here judges supply
* power (design review D20)
.param logic_kit=0 logic_skip=1

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

* level select through 1 kOhm, 1 ns edges
* SEL rises at 1 us, once the skip-state .ic has settled at load (0.5 us, as
* in the regulation bench), and stays high 3.6 us, longer than READY may
* stay low (level_ready). After SEL falls the run holds 8.1 us, past the
* 8 us that the fall may take, so a slow fall is measured, not cut off.
* the skip-state .ic of SEL low, the level at t = 0
.param sel=0
.param t_up=1u t_down=4.6u
vsel sel_source 0 pwl(0 0 {t_up} 0 {t_up + 1n} {vdd} {t_down} {vdd} {t_down + 1n} 0)
rsel sel_source sel 1k

.save v(vout) v(sel) v(ready) v(xdut.gclk) v(xdut.vfb) v(vdd)
* the regulation bench's integration and tolerance (bench/regulation.sp)
.options method=gear reltol=5e-4
.tran 0.2n 12.7u

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for XSPICE devices, the co-simulation's
* bridges: keep 7, as with kit cells, for the same figures in two thirds of
* the time points
set xtrtol=7
run
write level_change.raw
.endc
.end
