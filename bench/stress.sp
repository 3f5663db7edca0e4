purepump device stress through start-up, disable and restart
.include ../netlist/purepump.sp
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include fixture.inc
.include stress_save.inc

.param iload=40u clock_delay=10n

* logic co-simulated, from the reset state
.param logic_kit=0 logic_skip=0

* enable: start-up, disable at 6 us, held low while the 40 uA load takes the
* output down to about 1.5 V, restart at 14 us
* The largest stresses of a 28 us run (restart from 0.5 V) came in the first
* 4.2 us and the first plate edges after the restart; the output's fall
* with EN low set none of them.
* EN is low for the first 2 ns, before the first clock edge, to clear the
* skip-control registers.
ven enable_source 0 pwl(0 0 2n 0 2.1n {vdd} 6u {vdd} 6.001u 0 14u 0 14.001u {vdd})
ren enable_source en 1k

* level select, held low here for now
.param sel=0
vsel sel_source 0 {sel*vdd}
rsel sel_source sel 1k

* discharged output, supply already up
.ic v(vout)=0

* 1 TOhm from every node to ground as well as the core's shunts: at slow
* and 1.32 V the operating point failed without it (timestep too small at
* the initial time point, every node nan), and held with it. This bench
* prints no mean, and 1 TOhm draws picoamperes
.options rshunt=1e12
.tran 0.2n 18u

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for XSPICE devices, the co-simulation's
* bridges: keep 7, as with kit cells, for the same figures in two thirds of
* the time points
set xtrtol=7
run
write stress.raw
.endc
.end
