purepump on transistors at 40 uA in skip mode
.include ../stimulus.inc
.include ../supply_split.inc
.include ../skip_state.inc

.param iload=40u

* enable held high through 1 kOhm
ven enable_source 0 {vdd}
ren enable_source en 1k

.save v(vout) i(vsense) v(xdut.gclk) i(vdivider)
.save v(vdd_drivers) i(vdd_drivers) v(vdd_core) i(vdd_core)
.save v(vdd_clock) i(vdd_clock) v(vdd_compare) i(vdd_compare)
.options method=gear
.tran 0.2n 4u

.control
set num_threads=1
run
write circuit.raw
.endc
.end
