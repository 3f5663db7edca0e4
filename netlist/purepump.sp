* purepump top level
.subckt purepump VDD VSS CLK EN SEL VREF VOUT READY

* level select, low 3.0 V, high 3.3 V: a kit buffer's input on the pin, and
* its output a full VDD swing on the divider's switch gate. No synchroniser:
* SEL moves the divider's tap, and the comparator's next decision follows
xsel sel_b SEL VDD VSS sg13g2_buf_1

* clock, gate and phases
xclock CLK EN pump gclk enq cmpclk READY VDD VSS clock_gate
xphase gclk enq p1 p2 p3 p4 VDD VSS nov_gen

* pump core
xcore VDD VSS p1 p2 p3 p4 VOUT pump_core

* regulation loop
xdivider VOUT vfb sel_b VSS divider
xcompare cmpclk VREF vfb pump VDD VSS comparator
.ends
