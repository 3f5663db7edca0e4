* purepump top level
.subckt purepump VDD VSS CLK EN VREF VOUT

* clock, gate and phases
xclock CLK EN pump gclk enq cmpclk VDD VSS clock_gate
xphase gclk enq p1 p2 p3 p4 VDD VSS nov_gen

* pump core
xcore VDD VSS p1 p2 p3 p4 VOUT pump_core

* regulation loop
xdivider VOUT vfb VSS divider
xcompare cmpclk VREF vfb pump VDD VSS comparator

* reference decoupling, 26 x 26 um for about 1 pF
xcref VREF VSS cap_cmim w=26u l=26u
.ends
