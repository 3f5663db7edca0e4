* Clock input, gate and comparator clock

.subckt clock_gate CLK EN PUMP GCLK ENQ CMPCLK VDD VSS

* Clock input buffer
* buf_2: 64 ps at tt into fan-out 1 (kit_cell_delay.csv)
xclk_buf clk_b CLK VDD VSS sg13g2_buf_2

* Pump clock gate
* lgcp_1 latches GATE while the clock is high, so only whole pulses pass
xgate_and gate PUMP EN VDD VSS sg13g2_and2_1
xgate gclk_raw clk_b gate VDD VSS sg13g2_lgcp_1
* buf_2 for the NAND pair, its inverter and the ENQ latch, about 25 fF
xgclk_buf GCLK gclk_raw VDD VSS sg13g2_buf_2

* Bootstrap enable
* ENQ holds C4's plate (P4) low from EN low until the first gated pulse
* after EN returns, so a disabled pump leaves no bootstrap charge on n4
* SR latch of two nor2, reset-dominant: EN low clears it at once, GCLK sets it
xen_inv en_b EN VDD VSS sg13g2_inv_1
xenq_r ENQ en_b enq_b VDD VSS sg13g2_nor2_1
xenq_s enq_b GCLK ENQ VDD VSS sg13g2_nor2_1

* Comparator clock delay
* RC delay, not a chain of delay cells: the chain of 24 dlygate4sd3_1 took
* about 22 uW at tt and most of the circuit's simulation time.
* inv_1 drives 80 kohm of rhigh into 150 fF of cmim: 0.69 RC = 8.3 ns,
* plus the inverters, about 9 ns from CLK falling to CMPCLK rising at tt
* rhigh 0.5 um wide: 1360 ohm/sq over 0.46 um effective width, 27 um long
xdly_in dly_a clk_b VDD VSS sg13g2_inv_1
xdly_r dly_a dly_b VSS rhigh w=0.5u l=27u b=0
* 10 x 10 um cmim, 150 fF, top plate on the RC node
xdly_c dly_b VSS cap_cmim w=10u l=10u
* inv_1 squares the slow ramp; its crowbar current lasts a few ns a cycle
xdly_sq dly_c dly_b VDD VSS sg13g2_inv_1
* inv_2 for the comparator's clock devices, about 15 fF
xcmp_inv CMPCLK dly_c VDD VSS sg13g2_inv_2

.ends clock_gate
