purepump device stress through start-up, disable and restart
.include ../netlist/purepump.sp
.include ../netlist/clock_gate.sp
.include ../netlist/nov_gen.sp
.include ../netlist/pump_core.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include fixture.inc
.include stress_save.inc

.param iload=40u

* enable: start-up, disable at 10 us, held low while the 40 uA load takes the
* output down to the clamp level (about 13 us), restart at 24 us
ven enable_source 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 24u 0 24.001u {vdd})
ren enable_source en 1k

* discharged output, supply already up
.ic v(vout)=0

.tran 0.2n 28u

.control
set num_threads=1
run
write stress.raw
.endc
.end
