* Skip-control logic co-simulated in Icarus

* The flow's routed netlist (build/flow/skip_ctrl.v) on the kit's Verilog
* cell models, inside a top that sets its registers' state at t = 0
* (scripts/cosim_top.py), compiled by make logic into
* build/logic/skip_ctrl_cosim. The deck's parameter logic_skip picks the
* state: 1 the skip-mode state of skip_registers.inc, 0 the reset state, as
* with EN low. Same ports as the kit-cell netlist skip_ctrl. The lgcp_1
* clock gate is co-simulated with the rest: its delay is in the bridges, and
* keeping it as a kit cell would cut it out of the routed netlist and add
* two bridges (GATE out, GCLK back in for ENQ's flip-flop).
.subckt skip_ctrl_cosim CLK EN PUMP GCLK ENQ READY VDD VSS

* Co-simulation
* ngspice lowers the case of sim_args, so signoff (and the model bench)
* link the image into the run's folder. The output delay is the lgcp_1's
* falling delay (below); the input bridge adds the rest of the rising one.
.if (logic_skip)
.model skip_ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/skip_ctrl_cosim" "+skip"] delay={vdd < 1.14 ? 135p : (vdd < 1.26 ? 84p : 51p)}
.else
.model skip_ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/skip_ctrl_cosim"] delay={vdd < 1.14 ? 135p : (vdd < 1.26 ? 84p : 51p)}
.endif

* Loads into the logic
* inv_8 for the clock pins of the routed netlist (six dfrbpq_1 at 2.77 fF and
* the lgcp_1 at 4.94 fF, Liberty 21.6 fF; inv_8 22.5 fF)
xclk_load clk_load CLK VDD VSS sg13g2_inv_8
* buf_16 for EN's pins (three RESET_B at 5.09 fF, two D at 1.42 fF, Liberty
* 18.1 fF; buf_16 17.0 fF)
xen_load en_load EN VDD VSS sg13g2_buf_16
* PUMP's four cell inputs in the routed netlist, their other inputs at their
* skip-state levels
xpump_load1 pump_load1 PUMP VSS VDD VSS sg13g2_and2_1
xpump_load2 pump_load2 PUMP VDD VSS sg13g2_inv_2
xpump_load3 pump_load3 PUMP VSS VSS VDD VSS sg13g2_o21ai_1
xpump_load4 pump_load4 PUMP VDD VDD VSS sg13g2_and2_1

* Bridges
* Thresholds at VDD/2; in_low below in_high, since equal thresholds left
* every output at 0. Delays from the lgcp_1's CLK to GCLK in the kit's
* Liberty (typ 1.20 V, slow 1.08 V, fast 1.32 V, picked by VDD), for the
* clock buffer's output edge (126 / 190 / 86 ps) into the GCLK buffer and
* ENQ's clock pin (6.4 fF): rising 129.8 / 207.2 / 82.4 ps, falling 112.6 /
* 180.6 / 71.7 ps at tt / slow / fast. Input bridge and co-simulation take
* the delay less half the output edge, which is the Liberty's 20-80 %
* transition over 0.6 (41.5 / 64.6 / 27.6 ps rising, 32.9 / 52.9 / 22.8 ps
* falling). The co-simulation's output delay holds the falling delay: with
* 1 ps there, ngspice stepped back past the co-simulation's time ("time
* reversal").
.model logic_in adc_bridge in_low={0.49*vdd} in_high={0.51*vdd}
+ rise_delay={vdd < 1.14 ? 18p : (vdd < 1.26 ? 11p : 8p)}
+ fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.14 ? 108p : (vdd < 1.26 ? 69p : 46p)}
+ t_fall={vdd < 1.14 ? 88p : (vdd < 1.26 ? 55p : 38p)}
ain [CLK EN PUMP] [clk_d en_d pump_d] logic_in
alogic [clk_d en_d pump_d] [gclk_d enq_d ready_d] skip_ctrl_image
agclk [gclk_d] [GCLK] logic_out
* ENQ and READY: d_cosim holds every output low in the operating point, so
* where the state holds them high they leave the co-simulation inverted and
* the bridge's inputs invert them back. Swapping the bridge's levels instead
* drove its output past 30 kV once READY fell (the dac_bridge ramps towards
* out_high only from below).
.if (logic_skip)
aheld [~enq_d ~ready_d] [enq_a ready_a] logic_out
.else
aheld [enq_d ready_d] [enq_a ready_a] logic_out
.endif

* Drivers out of the logic
* GCLK drives clock_gate's buf_2; ENQ and READY each through a buf_1, the
* drive of the flip-flops' outputs
xenq_buf ENQ enq_a VDD VSS sg13g2_buf_1
xready_buf READY ready_a VDD VSS sg13g2_buf_1
.ends skip_ctrl_cosim
