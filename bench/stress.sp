purepump device stress through start-up, a level change, disable and restart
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

* Sequence: start-up at SEL low, SEL high at 4 us once regulating at
* 3.0 V, disable at 6.5 us once regulating at 3.3 V, restart at 8 us at
* SEL high. At SEL low every junction extreme came in the first microsecond
* and the largest terminal voltages by 3.4 us; at SEL high they came within
* 1.9 us of the level step. With EN low for 8 us (restart from 1.9 V) every
* figure was the same at the three corners as with 1.5 us, by which the
* pump nodes sit at their disabled levels (stress runs of commit c8bdf4e)
.param t_sel=4u t_off=6.5u t_on=8u tstop=10.5u

* enable
* EN is low for the first 2 ns, before the first clock edge, to clear the
* skip-control registers.
ven enable_source 0 pwl(0 0 2n 0 2.1n {vdd} {t_off} {vdd} {t_off + 1n} 0 {t_on} 0 {t_on + 1n} {vdd})
ren enable_source en 1k

* level select through 1 kOhm, 1 ns edge
vsel sel_source 0 pwl(0 0 {t_sel} 0 {t_sel + 1n} {vdd})
rsel sel_source sel 1k

* discharged output, supply already up
.ic v(vout)=0

* 1 TOhm from every node to ground as well as the core's shunts: at slow
* and 1.32 V the operating point failed without it (timestep too small at
* the initial time point, every node nan), and held with it. This bench
* prints no mean, and 1 TOhm draws picoamperes
.options rshunt=1e12
.tran 0.2n {tstop}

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
