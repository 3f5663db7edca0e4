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

* enable: start-up, disable at 12 us until the output has fallen, restart at 30 us
ven enable_source 0 pwl(0 {vdd} 12u {vdd} 12.001u 0 30u 0 30.001u {vdd})
ren enable_source en 1k

* discharged output, supply already up
.ic v(vout)=0

.tran 0.2n 42u

.control
set num_threads=1
run
write stress.raw
.endc
.end
