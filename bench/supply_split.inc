* whole circuit with a supply a block

* The top cell's five block instances as netlist/purepump.sp places them,
* with each block's VDD brought out on its own pin and the divider's top on
* its own pin. The bench ties every VDD pin to its own {vdd} source and the
* divider's pin to VOUT through a 0 V source, so the circuit is the top cell
* itself; tests/test_supply_split.py holds the two to the same instances.
.subckt purepump_split VDD_DRIVERS VDD_CORE VDD_CLOCK VDD_COMPARE VSS CLK EN SEL VREF VOUT READY DIVIDER_TOP

* level select buffer, on the clock's supply with the other logic
xsel sel_b SEL VDD_CLOCK VSS sg13g2_buf_1

* clock, gate and phases
xclock CLK EN pump gclk enq cmpclk READY VDD_CLOCK VSS clock_gate
xphase gclk enq p1 p2 p3 p4 VDD_DRIVERS VSS nov_gen

* pump core
xcore VDD_CORE VSS p1 p2 p3 p4 VOUT pump_core

* regulation loop
xdivider DIVIDER_TOP vfb sel_b VSS divider
xcompare cmpclk VREF vfb pump VDD_COMPARE VSS comparator
.ends

* supplies, one a block
vdd_drivers vdd_drivers 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vdd_compare vdd_compare 0 {vdd}
vdivider vout divider_top 0

* circuit
xdut vdd_drivers vdd_core vdd_clock vdd_compare 0 clk en sel vref vout ready divider_top purepump_split
