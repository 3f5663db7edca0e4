* purepump top level
.subckt purepump VDD VSS CLK EN VREF VOUT READY

* clock, gate and phases
xclock CLK EN pump gclk enq cmpclk READY VDD VSS clock_gate
xphase gclk enq p1 p2 p3 p4 VDD VSS nov_gen

* pump core
xcore VDD VSS p1 p2 p3 p4 VOUT pump_core

* regulation loop
xdivider VOUT vfb VSS divider
xcompare cmpclk VREF vfb pump VDD VSS comparator
.ends
