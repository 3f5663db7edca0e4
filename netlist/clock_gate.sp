* Clock input, gate and comparator clock

.subckt clock_gate CLK EN PUMP GCLK ENQ CMPCLK READY VDD VSS

* Clock input buffer
* buf_1: 66 ps at tt into fan-out 1 (kit_cell_delay.csv); its load is the
* skip-control logic's clock pins and the delay RC, about 15 fF
xclk_buf clk_b CLK VDD VSS sg13g2_buf_1

* Skip-control logic
* Synthesised from the RTL onto kit cells: EN through a two-flop
* synchroniser, the kit clock gate lgcp_1, which latches the decision while
* the clock is high so only whole pulses pass, ENQ and READY. ENQ holds C4's
* plate (P4) low from EN low until the first gated pulse after EN returns,
* so a disabled pump leaves no bootstrap charge on n4.
* The deck's parameter logic_kit picks the logic: 1 its kit cells, 0 the same
* routed netlist co-simulated in Icarus (skip_ctrl_cosim), whose cells draw
* no supply current, so kit cells wherever supply power is judged. signoff
* writes a cell's subcircuit with its dot cards first, which would undo this
* .if, so clock_gate is no cell of its own: the decks include it. ngspice
* needs both subcircuits defined, the one left out too, and both parameters.
.if (logic_kit)
xlogic clk_b EN PUMP gclk_raw ENQ READY VDD VSS skip_ctrl
.else
xlogic clk_b EN PUMP gclk_raw ENQ READY VDD VSS skip_ctrl_cosim
.endif
* buf_2 for the NAND pair and its inverter, about 20 fF
xgclk_buf GCLK gclk_raw VDD VSS sg13g2_buf_2

* Comparator clock delay
* RC delay, not a chain of delay cells: the chain of 24 dlygate4sd3_1 took
* about 22 uW at tt and most of the circuit's simulation time.
* The clock buffer drives 150 kohm of rhigh into 30 fF of cmim, and a
* starved long-channel inverter squares the slow ramp. A kit inv_1 there drew
* 13 uW of crowbar current at fast, and 150 fF behind an own inv_1 another
* 5 uW (doc/failures/clock_gate_delay_power.md).
* rhigh 0.5 um wide: 1360 ohm/sq over 0.46 um effective width, 52 um long
xdly_r clk_b dly_b VSS rhigh w=0.5u l=52u b=0
* 4.5 x 4.5 um cmim, 30 fF, top plate on the RC node
xdly_c dly_b VSS cap_cmim w=4.5u l=4.5u
* 2 um channels hold the crowbar current to a few uA over the ramp
xsq_p dly_c dly_b VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
xsq_n dly_c dly_b VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
* minimum inverter, so the starved stage sees a few fF and switches in about 1 ns
xmid_p dly_d dly_c VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmid_n dly_d dly_c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* inv_1 for the comparator's clock devices, about 10 fF
xcmp_inv CMPCLK dly_d VDD VSS sg13g2_inv_1

.ends clock_gate
