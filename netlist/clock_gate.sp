* Clock input, gate and comparator clock

.subckt clock_gate CLK EN PUMP GCLK ENQ CMPCLK VDD VSS

* Clock input buffer
* buf_2: 64 ps at tt into fan-out 1 (kit_cell_delay.csv)
xclk_buf clk_b CLK VDD VSS sg13g2_buf_2

* Pump clock gate
* lgcp_1 latches GATE while the clock is high, so only whole pulses pass
xgate_and gate PUMP EN VDD VSS sg13g2_and2_1
xgate gclk_raw clk_b gate VDD VSS sg13g2_lgcp_1
* buf_2 for the NAND pair, its inverter and the flop, about 25 fF
xgclk_buf GCLK gclk_raw VDD VSS sg13g2_buf_2

* Bootstrap enable
* cleared by EN at once, set by the first gated pulse after EN returns
xtie high VDD VSS sg13g2_tiehi
xenq ENQ enq_n GCLK high EN VDD VSS sg13g2_dfrbp_1

* Comparator clock delay
* 24 dlygate4sd3_1 at 0.36 ns each at tt, 0.45 ns slow, 0.33 ns fast
* (kit_cell_delay.csv, fan-out 1): 9 ns at tt, inside 6 to 14 ns at the corners
xdelay1 delay1 clk_b VDD VSS sg13g2_dlygate4sd3_1
xdelay2 delay2 delay1 VDD VSS sg13g2_dlygate4sd3_1
xdelay3 delay3 delay2 VDD VSS sg13g2_dlygate4sd3_1
xdelay4 delay4 delay3 VDD VSS sg13g2_dlygate4sd3_1
xdelay5 delay5 delay4 VDD VSS sg13g2_dlygate4sd3_1
xdelay6 delay6 delay5 VDD VSS sg13g2_dlygate4sd3_1
xdelay7 delay7 delay6 VDD VSS sg13g2_dlygate4sd3_1
xdelay8 delay8 delay7 VDD VSS sg13g2_dlygate4sd3_1
xdelay9 delay9 delay8 VDD VSS sg13g2_dlygate4sd3_1
xdelay10 delay10 delay9 VDD VSS sg13g2_dlygate4sd3_1
xdelay11 delay11 delay10 VDD VSS sg13g2_dlygate4sd3_1
xdelay12 delay12 delay11 VDD VSS sg13g2_dlygate4sd3_1
xdelay13 delay13 delay12 VDD VSS sg13g2_dlygate4sd3_1
xdelay14 delay14 delay13 VDD VSS sg13g2_dlygate4sd3_1
xdelay15 delay15 delay14 VDD VSS sg13g2_dlygate4sd3_1
xdelay16 delay16 delay15 VDD VSS sg13g2_dlygate4sd3_1
xdelay17 delay17 delay16 VDD VSS sg13g2_dlygate4sd3_1
xdelay18 delay18 delay17 VDD VSS sg13g2_dlygate4sd3_1
xdelay19 delay19 delay18 VDD VSS sg13g2_dlygate4sd3_1
xdelay20 delay20 delay19 VDD VSS sg13g2_dlygate4sd3_1
xdelay21 delay21 delay20 VDD VSS sg13g2_dlygate4sd3_1
xdelay22 delay22 delay21 VDD VSS sg13g2_dlygate4sd3_1
xdelay23 delay23 delay22 VDD VSS sg13g2_dlygate4sd3_1
xdelay24 delay24 delay23 VDD VSS sg13g2_dlygate4sd3_1
* inv_2 for the comparator's clock devices, about 15 fF
xcmp_inv CMPCLK delay24 VDD VSS sg13g2_inv_2

.ends clock_gate
