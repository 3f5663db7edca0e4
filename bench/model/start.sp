pump_core cold start under its drivers into 200 pF and 40 uA
.include ../../netlist/clock_gate.sp
.include ../../netlist/skip_ctrl_cosim.sp

* logic on kit cells
.param logic_kit=1 logic_skip=0

* the clock gate asks for a pulse every cycle, as the comparator does while
* VOUT is below its threshold; the divider loads the output as in the top
* cell; the output starts discharged and the run stops above 3.1 V

* supplies, drivers apart
vdd_drivers vdd_drivers 0 {vdd}
vdd_core vdd_core 0 {vdd}

* 20 MHz clock with 1 ns edges through 1 kOhm; enable and pump request high
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock_source clk 1k
* EN is low for the first 2 ns, before the first clock edge, to clear the
* skip-control registers.
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en 1k
vpump pump_source 0 {vdd}
rpump pump_source pump 10k

* clock gate, drivers and core; the core's output current through vsense
xgate clk en pump gclk enq cmpclk ready vdd_drivers 0 clock_gate
xphase gclk enq p1 p2 p3 p4 vdd_drivers 0 nov_gen
xcore vdd_core 0 p1 p2 p3 p4 core_out pump_core
vsense core_out vout 0

* load of the start-up bench: 200 pF, 40 uA and the divider
cload vout 0 200p
iload vout 0 40u
* SEL low, 3.0 V
xdivider vout vfb 0 0 divider

.ic v(vout)=0

* 1 GOhm from every node to ground: with shunts on the core's floating
* gates and wells alone, the operating point at slow failed (timestep too
* small at the initial time point, node en). At tt and fast, where both
* ran, the table's currents moved by at most 1.6 % and the core's time to
* 2.85 V by 1.2 % between the two; the divider here is a load, not a ratio
.options rshunt=1e9
.options method=gear

.control
set num_threads=1
save vout i(vsense)
stop when v(vout) > 3.1
tran 0.2n 8u
write start.raw
.endc

.end
