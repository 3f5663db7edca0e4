# Real-number model

model/purepump.sv (module `purepump_model`) is a real-number SystemVerilog
model of the whole pump, for the records that transistors cannot afford. It
implements the specification's equation

    Vout = Vin + N[C/(C+Cs)·Vclk − Vsw − Iout/((C+Cs)f)] − Vso,  N = 3, Vclk = Vin

pulse by pulse. Every figure in this document comes from the model unless it
is marked as transistors; the transistor figures are the schematic blocks
with the extracted core, as in the sign-off runs.

## How the model works

Each rising edge of the gated clock delivers a charge that depends on what
the core did before it:

- A skip pulse after an idle cycle delivers the charge that the equation's
  open-circuit level Voc = Vin + N[C/(C+Cs)·Vin − Vsw] − Vso and output
  resistance R = N/((C+Cs)f) give at the present output:
  q = (Voc − VOUT)/(R f) = (C+Cs)(Voc − VOUT)/N. This is regulation.
- A pulse that follows a pulse in the cycle before, and the first pulse
  after EN rises (the core at rest), delivers I(VOUT)/f, where I(VOUT) is
  the core's output current under continuous pumping, a table of eight
  levels from 0.3 to 3.0 V read as the core charges the output from a cold
  start. It is interpolated between the levels, held below 0.3 V and taken
  on a straight line to no current at Voc above 3.0 V. This is start-up,
  restart and overload.

The charge reaches VOUT with the delivery time constant TAU. The 200 pF
output is discharged continuously by the load and by the divider
(VOUT/R_DIV), and the clamp diodes hold it at no less than Vin − V_CLAMP.

The comparator samples the divider's tap plus OFFSET against VREF = 0.6 V
once a cycle, T_CMPCLK after CLK falls, and its decision (`pump`) changes
T_DECIDE later. The decision goes into `skip_ctrl` from rtl/skip_ctrl.sv,
whose clock gate (the kit's sg13g2_lgcp_1) gives `gclk`, so the logic in
the model is the RTL itself.

The tap follows the divider's own equation. With the top string Rt and its
speed-up capacitor Ct, the bottom string Rb and the tap's whole capacitance
C_tap,

    C_tap·dVtap/dt = Ct·dVout/dt + (Vout − Vtap)/Rt − Vtap/Rb

The speed-up capacitors are matched to the strings at each level
(Ct/C_tap = Rb/(Rt + Rb) = 1/RATIO), so the tap's distance from its divided
level, the lag Vtap − Vout/RATIO, decays on its own:

    d(lag)/dt = −lag/TAU_DIV,  TAU_DIV = (Rt || Rb)·C_tap = Rt·Ct

TAU_DIV is the same at both levels, because the switched string and
capacitor scale Rb and C_tap together. The tap therefore follows VOUT's own
changes at once, and only a change of the ratio leaves a lag:

- SEL selects RATIO (low, 3.0 V) or RATIO_SEL1 (high, 3.3 V), and the
  divider's load on the output, VOUT/R_DIV or VOUT/R_DIV_SEL1.
- While SEL is low, the switched capacitor's free plate follows the tap
  through its string, so the capacitor holds no charge. SEL rising pulls that
  plate to VSS and shares the tap down at once by TAP_SHARE of itself
  (Cs/(C_tap + Cs)), to about the tap's level at 3.0 V under the new ratio.
  The comparator then says "below" every cycle, and VOUT climbs at the
  core's capability.
- SEL falling leaves the tap where it was, near VREF and below its new
  level Vout/RATIO. The loop goes on holding the tap at VREF − OFFSET, so
  the output's troughs come down as RATIO·(VREF − OFFSET − lag), which
  approaches the 3.0 V level with TAU_DIV. At no load the divider's current
  alone discharges the output, which is slower still.

In steady regulation the lag is zero, and the model gives exactly the
figures that it gave with the tap taken as VOUT/RATIO (see Agreement).

The supply charge `q_supply` counts, for each pulse, (N+1)q plus Q_LOSS (the
plate drivers' and switches' charge beyond the ideal, read on a skip pulse
and kept for the table's pulses too), the fixed current
I_FIXED of the clock gate and comparator, and the charge that the clamps
take from the supply. Efficiency is load power over Vin times the supply
charge's rate.

| port | direction | meaning |
|---|---|---|
| clk | in | pump clock, 20 MHz |
| en | in | enable |
| sel | in | level select: 0 (default) for 3.0 V, 1 for 3.3 V |
| vin | in (real) | supply, V |
| iload | in (real) | load current, A |
| vout | out (real) | output, V, 200 pF |
| pump | out | comparator decision, 1 = VOUT below threshold |
| gclk, enq, ready | out | from skip_ctrl |
| q_supply | out (real) | supply charge since t = 0, C |

The time unit is 1 ns and the output is integrated in 0.25 ns steps.

## Parameters and where they come from

The command bench `model` (`python3 -m purepump.model_bench`, decks in
bench/model/) simulates the blocks itself at each corner and writes the
parameters into model_params.svh and model_params.txt in its run folder.
The command bench `model_start` (`python3 -m purepump.model_start`, deck
bench/model/start.sp) writes the continuous-pumping table into
model_start.svh; no row uses it, so it runs in `make model-params` only, and
the model bench runs the model with the equation's charge for every pulse
(CONT_TABLE = 0: at 40 uA every burst is one skip pulse). The defaults in
the model are the tt figures of the CI run of commit e9e5917, OFFSET and
the table the tt figures of the model runs of commits eb0cf3f and c3e555e,
and RATIO_SEL1, R_DIV_SEL1, TAU_DIV and TAP_SHARE those of the model run
at tt of commit 38290f0.

| parameter | meaning | block run (deck) |
|---|---|---|
| C | flying capacitor a stage: 24.6 pF times the corner's cmim factor (0.9 slow, 1.1 fast) | none |
| Voc (printed) | open-circuit level | core.sp: the core under clock gate and nov_gen, output open, 1.51 us, highest level in the last 0.2 us |
| CS | from R = (Voc − 3.0 V)/(q f), C + Cs = N/(R f) | pulse.sp: clock gate, nov_gen and core, output held at 3.0 V, one gated pulse every 250 ns, the third measured |
| VSO | n3 − VOUT at the end of the measured transfer | pulse.sp |
| VSW | the rest of the equation's Voc, (Vin + N·C/(C+Cs)·Vin − Vso − Voc)/N | from the three above |
| TAU | gated clock edge to 63 % of the pulse's charge | pulse.sp |
| I_0V3 … I_3V0 | the core's mean output current over four whole cycles about the time the output passes 0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 2.85 and 3.0 V | start.sp: clock gate, nov_gen and core, pump request high, from 0 V into 200 pF, 40 uA and the divider, until 3.1 V |
| Q_LOSS | supply charge of the pulse (drivers, core, the clock gate's extra) less (N+1)q | pulse.sp |
| I_FIXED | clock gate and comparator, idle cycles before the first pulse | pulse.sp (a comparator on the clock gate's comparator clock) |
| T_CMPCLK | CLK falling at the pin to the comparator clock rising | pulse.sp |
| V_CLAMP | Vin − VOUT with the plates low and 40 uA of load | clamp.sp (operating point) |
| RATIO, R_DIV | divider ratio and resistance at 3.04 V | loop.sp (operating point, no node shunts) |
| RATIO_SEL1, R_DIV_SEL1 | the same at SEL high, at 3.3 V | loop.sp (operating point, SEL through the top cell's kit buffer) |
| TAP_SHARE | the tap's fall 100 ns after SEL rises over the tap before it (printed as tap_step_mv and tap_share) | loop.sp: divider and comparator, VOUT held at 3.0 V, comparator clock stopped, SEL rising from the settled tap at SEL low |
| TAU_DIV | SEL falling to the tap's rise through 1 − 1/e of the way to VOUT/RATIO | loop.sp: as for TAP_SHARE, SEL falling from the settled tap at SEL high, 16 us |
| OFFSET | VREF − trip/RATIO, the trip the mean of the trip points on ramps of 2.5 mV a cycle down and up | loop.sp: divider and comparator, VREF through 10 kOhm, comparator clock through an inv_1, no node shunts |
| T_DECIDE | comparator clock to decision on a ramp of 10 mV a cycle (40 uA on 200 pF) | loop.sp |

I_FIXED is read from whatever netlist/clock_gate.sp holds, the skip-control
logic's cells included, so a change of the logic reaches the model through
the next model bench run.

OFFSET holds the comparator's own offset and kickback. The loop deck runs
its trip ramps with no shunt on the divider, as every whole-circuit bench
now does (bench/shunts.inc shunts only the core's floating gates and wells,
1 TOhm each), so OFFSET no longer carries the 1 GOhm shunts' shift of the
tap that it held before (doc/failures/model_divider_tap_offset.md,
doc/failures/bench_node_shunts.md).

The bench's figures, one run a corner, as `make model-params` runs them:
`signoff sim signoff/purepump.toml model --corner C --samples 0 --out
build/model/C` and `signoff sim signoff/purepump.toml model_start --corner
C --samples 0 --out build/model_start/C`, the three model runs at commit
38290f0 and the three model_start runs at commit 5d1ca77, three at a time
(between the two commits neither the model_start deck nor a netlist that
it reads changed, and between 38290f0 and the sweeps' commit ea0c33a only
the model's default values, which the runs' parameters override). `make
model-sweeps` copies them into
doc/model/params.csv and writes the tables of this document and of the
datasheet from doc/model/; do not edit the tables between the model_sweeps
marks by hand.

<!-- model_sweeps params -->
| figure | tt | slow | fast |
|---|---|---|---|
| voc_v | 4.630 | 4.134 | 5.120 |
| q_pulse_pc, into 3.0 V | 13.71 | 8.97 | 18.27 |
| r_out_kohm | 5.94 | 6.32 | 5.80 |
| c_pf | 24.60 | 22.14 | 27.06 |
| cs_pf | 0.640 | 1.598 | -1.206 |
| vsw_v | 0.0196 | -0.0138 | 0.0918 |
| vso_v | 0.0200 | 0.0094 | 0.0696 |
| tau_ns | 6.02 | 5.68 | 7.16 |
| q_pulse_supply_pc | 59.89 | 40.45 | 81.04 |
| q_loss_pc | 5.04 | 4.57 | 7.97 |
| i_fixed_ua (clock gate + comparator) | 13.07 (4.98 + 8.09) | 10.25 (3.84 + 6.41) | 19.23 (8.30 + 10.94) |
| v_clamp_v | 0.841 | 0.893 | 0.778 |
| ratio | 4.9546 | 4.9548 | 4.9544 |
| r_divider_mohm | 1.534 | 2.231 | 0.914 |
| trip_down_v / trip_up_v | 2.9693 / 2.9687 | 2.9669 / 2.9689 | 2.9716 / 2.9736 |
| offset_mv | 0.76 | 1.01 | 0.00 |
| t_cmpclk_ns | 9.26 | 11.50 | 6.64 |
| t_decide_ns | 1.30 | 1.90 | 1.18 |
| ratio_sel1 | 5.4542 | 5.4545 | 5.4534 |
| r_divider_sel1_mohm | 1.499 | 2.180 | 0.894 |
| tau_div_us | 6.04 | 8.11 | 3.88 |
| tap_step_mv, from 3.0 V / ratio | 53.0 | 53.3 | 52.5 |
| tap_share | 0.0870 | 0.0874 | 0.0861 |
| i_0v3 … i_3v0 (uA), model_start | 267.6, 201.0, 230.8, 257.0, 264.0, 248.7, 226.4, 217.5 | 121.7, 149.6, 177.1, 195.7, 198.1, 182.8, 160.4, 145.8 | 449.3, 302.4, 284.6, 308.0, 313.0, 291.0, 284.8, 278.4 |
| t_core_start_us (core alone to 2.85 V), model_start | 2.814 | 4.328 | 2.114 |

Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit ea0c33a (`make model-params model-sweeps` runs both at one commit); the runs' folders are in the command of each corner's row of doc/model/params.csv.
<!-- /model_sweeps params -->

Cs and Vsw are the equation's effective values at each corner, not device
capacitances or drops: the output resistance also holds the switches'
resistance, so at fast Cs comes out negative
(doc/failures/model_output_resistance.md). The table lies 0 to 30 uA below
the core_iv bench's held outputs: while the output rises, the core's own
nodes take part of the charge (doc/failures/model_startup_current.md).

Against the tables before the level select (model runs of commit aa11f16,
model_start runs of commit 3a79ac3), the comparator's input pair, now
20/2 um, draws 8.09 / 6.41 / 10.94 uA against 4.70 / 3.67 / 6.76 uA
(tt / slow / fast), so I_FIXED rose by 3.4 / 2.7 / 4.2 uA and the model's
efficiency at 40 uA fell by 0.9 to 1.0 points, as the transistors' did by
0.8 to 0.9. T_DECIDE rose by 0.14 / 0.46 / 0.04 ns and OFFSET by 0.50 /
0.50 / 0.00 mV. The divider's wider units and larger top capacitor lowered
R_DIV by 0.8 % and moved RATIO by at most 0.0004. Voc, Cs, Vsw, Vso, TAU,
Q_LOSS, V_CLAMP and T_CMPCLK moved by less than 0.1 mV, 0.001 pF,
0.002 pC or 0.001 ns, and the table's entries by at most 0.3 uA.

TAU_DIV is 6.04 / 8.11 / 3.88 us, longer than Rt·Ct of the top string and
its capacitor alone (4.8 us at tt), because the strings' own capacitance to
substrate adds to the tap's. TAP_SHARE is 8.6 to 8.7 % at every corner, a
53 mV step of the tap from its level at 3.0 V, as the divider bench's
sel1_tap_step_mv gives.

## Agreement with the transistors at 40 uA

The bench runs the model in Icarus (model/purepump_tb.sv, 40 us, the mean
over whole skip periods after 10 us) and the whole circuit on transistors
(bench/model/circuit.sp: the fixture of the regulation bench, 4 us from the
skip-state .ic, whole skip periods after 0.5 us), each at SEL low and at
SEL high. The SEL-high circuit run is the same deck with `.param sel=1`,
in the folder circuit_sel1 of the run, and starts from the skip-state .ic
of that level. model_agreement judges vout_error_mv and
model_agreement_sel1 vout_error_sel1_mv, each within 40 mV at every corner.
Same runs as above:

<!-- model_sweeps agreement -->
| figure | tt | slow | fast |
|---|---|---|---|
| vout_mean_v, model | 2.9944 | 2.9805 | 3.0082 |
| vout_transistor_v | 2.9946 | 2.9842 | 3.0055 |
| vout_error_mv (model_agreement, at most 40) | 0.25 | 3.64 | 2.76 |
| efficiency_pct, model | 50.9 | 56.7 | 42.6 |
| efficiency_transistor_pct | 51.3 | 55.8 | 44.2 |
| ripple_mv, model | 73.9 | 46.3 | 95.4 |
| ripple_transistor_mv | 70.1 | 49.9 | 92.1 |
| vout_mean_sel1_v, model | 3.2871 | 3.2758 | 3.2995 |
| vout_transistor_sel1_v | 3.2897 | 3.2805 | 3.3028 |
| vout_error_sel1_mv (model_agreement_sel1, at most 40) | 2.65 | 4.67 | 3.31 |
| efficiency_sel1_pct, model | 55.1 | 59.8 | 46.9 |
| efficiency_transistor_sel1_pct | 54.8 | 57.7 | 47.0 |
| ripple_sel1_mv, model | 61.8 | 36.4 | 80.4 |
| ripple_transistor_sel1_mv | 58.3 | 39.1 | 82.7 |

Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit ea0c33a (`make model-params model-sweeps` runs both at one commit); the runs' folders are in the command of each corner's row of doc/model/params.csv.
<!-- /model_sweeps agreement -->

Before the loop deck ran under the node shunts (commit bd81aff) the model
read 15.5 / 23.1 / 7.1 mV low. The bench lists vout_error_mv and
vout_error_sel1_mv under as_printed: a figure of about 1 mV against a
40 mV limit is in millivolts. At SEL high the model reads 2.7 / 4.7 /
3.3 mV low, against 0.3 low, 3.6 low and 2.8 mV high at SEL low; one
OFFSET, read at SEL low, serves both levels (see Limits).

At SEL low the tap's lag stays zero, so the level select leaves the
model's figures where they were. With the parameters and tables of the
model and model_start runs of commits aa11f16 and 3a79ac3 (those behind
the tables before the level select), the model with the tap (commit
b9a779d) and the model of commit cdafa56 gave the same vout_mean_v,
ripple_mv, efficiency_pct and pin_uw to the last printed digit on the
steady-load testbench at 0, 20 and 40 uA, and the same load-step,
cold-start and EN traces sample for sample, at all three corners.

## CPU time

One core a run, the parts one after another. The `time_*_s` figures of the
runs above are the CPU seconds of each part's simulator (user and system
time of ngspice or Icarus), except model_start's, which is its wall time:

<!-- model_sweeps time -->
| part | tt | slow | fast |
|---|---|---|---|
| core, open (1.51 us) | 131.6 s | 156.2 s | 130.9 s |
| pulse (1.06 us) | 72.3 s | 82.7 s | 76.0 s |
| clamp (op) | 0.3 s | 0.6 s | 0.3 s |
| loop (9.4 us of divider and comparator, 16.5 us of divider) | 33.5 s | 31.5 s | 32.1 s |
| model in Icarus, SEL low | 0.7 s | 0.5 s | 0.4 s |
| model in Icarus, SEL high | 0.4 s | 0.5 s | 0.4 s |
| whole circuit at 40 uA (4 us), SEL low | 83.2 s | 74.3 s | 80.9 s |
| whole circuit at 40 uA (4 us), SEL high | 80.0 s | 82.4 s | 79.0 s |
| model_start, outside CI | 238.2 s | 379.6 s | 181.1 s |

Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit ea0c33a (`make model-params model-sweeps` runs both at one commit); the runs' folders are in the command of each corner's row of doc/model/params.csv.
<!-- /model_sweeps time -->

The level select adds to each corner's run the loop deck's SEL part, 7.5 /
7.2 / 6.7 s (the loop deck cut before it took 26.0 / 24.3 / 25.5 s, run
alone from each run's folder), the model at SEL high, 0.4 / 0.5 / 0.4 s,
and the whole circuit at SEL high, 80.0 / 82.4 / 79.0 s: 88 / 90 / 86 s of
CPU in all, against 402 / 429 / 400 s for the whole run. The three runs
took 456 / 481 / 453 s of wall time, three at a time.

## Sweeps

`make model-sweeps` runs `python3 -m purepump.model_sweeps` at each corner
(Vin 1.2 / 1.08 / 1.32 V) with the parameters and the table that `make
model-params` wrote under build/. It writes into doc/model/ the load sweeps
of each corner at both levels and the figures of its load-step, cold-start,
EN and level-change records, a row a corner with the command and commit
that made it; the records' traces go to build/model_sweeps/ only. Then `python3 -m
purepump.model_tables` writes the tables below, and the model's table in
the datasheet, from doc/model/. `make model-params model-sweeps` makes them
all again.

### Efficiency and mean output against load

Each load point runs 60 us and takes the mean over whole skip periods
after 10 us.

<!-- model_sweeps load -->
| load (uA) | tt mean (V) | tt efficiency (%) | slow mean (V) | slow efficiency (%) | fast mean (V) | fast efficiency (%) |
|---|---|---|---|---|---|---|
| 0 | 3.0034 |  | 2.9906 |  | 3.0179 |  |
| 5 | 3.0023 | 28.8 | 2.9896 | 35.7 | 3.0167 | 19.8 |
| 10 | 3.0012 | 39.1 | 2.9885 | 45.2 | 3.0155 | 28.6 |
| 15 | 3.0004 | 43.1 | 2.9872 | 49.6 | 3.0143 | 34.2 |
| 20 | 2.9989 | 45.4 | 2.9864 | 52.1 | 3.0127 | 37.3 |
| 25 | 2.9980 | 47.9 | 2.9858 | 54.1 | 3.0119 | 39.9 |
| 30 | 2.9966 | 49.6 | 2.9838 | 54.9 | 3.0106 | 41.5 |
| 35 | 2.9950 | 50.2 | 2.9831 | 55.7 | 3.0094 | 42.2 |
| 40 | 2.9944 | 50.9 | 2.9805 | 56.4 | 3.0082 | 43.5 |
| 45 | 2.9898 | 51.5 | 2.9843 | 57.1 | 3.0072 | 43.7 |
| 50 | 2.9920 | 52.1 | 2.9797 | 57.5 | 3.0012 | 44.9 |

At no load the model takes 25.9 / 17.6 / 44.7 uW from the supply (tt / slow / fast).

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit ea0c33a; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps load -->

The transistors' idle_power row gives 22.1 uW at tt at no load (CI run of
commit 5e7cca6, before the comparator's 20/2 um input pair, which adds
4 uW to the model's figure at tt).

At SEL high (3.3 V), the same sweep:

<!-- model_sweeps load_sel1 -->
| load (uA) | tt mean (V) | tt efficiency (%) | slow mean (V) | slow efficiency (%) | fast mean (V) | fast efficiency (%) |
|---|---|---|---|---|---|---|
| 0 | 3.2964 |  | 3.2840 |  | 3.3111 |  |
| 5 | 3.2953 | 30.5 | 3.2829 | 38.0 | 3.3096 | 21.5 |
| 10 | 3.2941 | 40.9 | 3.2816 | 47.1 | 3.3084 | 31.0 |
| 15 | 3.2930 | 46.1 | 3.2810 | 52.6 | 3.3073 | 36.4 |
| 20 | 3.2919 | 49.6 | 3.2796 | 55.3 | 3.3058 | 39.8 |
| 25 | 3.2907 | 51.7 | 3.2787 | 56.4 | 3.3049 | 42.6 |
| 30 | 3.2897 | 53.1 | 3.2774 | 57.8 | 3.3017 | 43.9 |
| 35 | 3.2884 | 54.1 | 3.2762 | 59.1 | 3.3025 | 45.3 |
| 40 | 3.2872 | 54.7 | 3.2757 | 59.8 | 3.2994 | 46.7 |
| 45 | 3.2862 | 55.1 | 3.2685 | 60.3 | 3.2999 | 46.9 |
| 50 | 3.2849 | 55.7 | 3.2732 | 60.5 | 3.2967 | 47.9 |

At no load the model takes 26.1 / 18.7 / 47.4 uW from the supply (tt / slow / fast).

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit ea0c33a; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps load_sel1 -->

At 3.3 V the model's efficiency at 40 uA is 3.1 to 3.8 points above that
at 3.0 V: the supply still gives about N + 1 times the load current, and
the output is 10 % higher. Its ripple is 10 to 16 mV lower, because the
core's open-circuit level stands 0.3 V nearer the output, so each skip
pulse carries less charge.

![mean output and efficiency against load at both levels](datasheet/load_levels.png)

### Load steps, cold start and EN

The load step starts at 3.0 V with no load, steps 0 to 40 uA at 20 us and
back to 0 at 60 us; each step is taken at the first sample at the new
load. The undershoot is the mean over the 10 us before the step less the
lowest output in the 10 us after it; the overshoot is the highest output in
the 10 us after the release less the mean over the 10 us before it. The
settled span is the lowest to the highest output over the last 10 us at the
new load; the recovery runs from the step to the first sample after which
the output stays within that span, widened by 1 mV. Its resolution is one
clock cycle, and 0 means that the output never left the span. The cold
start begins at 0 V with 40 uA of load; the clamps lift the output to
Vin − V_CLAMP at once. The EN record holds 40 uA and takes EN low for
10 us at 20 us and for 2 us at 50 us; its times run from EN's rise, and the
sweep fails if READY is high while EN is low.

<!-- model_sweeps records -->
| record | figure | tt | slow | fast |
|---|---|---|---|---|
| step | mean at no load before the step (V) | 3.0063 | 2.9931 | 3.0187 |
| step | lowest within 10 us of 0 to 40 uA (V) | 2.9555 | 2.9563 | 2.9583 |
| step | undershoot below the mean before the step (mV) | 50.7 | 36.8 | 60.3 |
| step | recovery into the settled span at 40 uA (us) | 0.00 | 1.15 | 0.00 |
| step | mean at 40 uA (V) | 2.9909 | 2.9768 | 3.0048 |
| step | highest within 10 us of 40 to 0 uA (V) | 3.0378 | 3.0134 | 3.0636 |
| step | overshoot above the mean at 40 uA (mV) | 46.9 | 36.6 | 58.8 |
| step | recovery into the settled span at no load (us) | 0.05 | 0.05 | 0.00 |
| step | mean at no load, last 10 us (V) | 3.0043 | 2.9865 | 3.0216 |
| startup | cold start to 2.85 V (us) | 2.594 | 4.217 | 1.899 |
| startup | highest after 2.85 V (V) | 3.0254 | 2.9979 | 3.0506 |
| startup | settled mean from 3 us after 2.85 V (V) | 2.9907 | 2.9768 | 3.0044 |
| enable | lowest output, EN low 10 us (V) | 0.947 | 0.958 | 0.917 |
| enable | EN high to 2.85 V after 10 us low (us) | 1.962 | 2.740 | 1.628 |
| enable | EN high to READY after 10 us low (us) | 2.275 | 3.125 | 1.825 |
| enable | lowest output, EN low 2 us (V) | 2.605 | 2.575 | 2.622 |
| enable | EN high to 2.85 V after 2 us low (us) | 0.383 | 0.572 | 0.313 |
| enable | EN high to READY after 2 us low (us) | 0.625 | 0.875 | 0.525 |

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit ea0c33a; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps records -->

The undershoot and overshoot are the skip-mode ripple of the new load:
the lowest output after the step and the highest after the release lie
within 0.25 mV of the lowest and highest of the settled span: the
comparator decides every cycle, and 40 uA takes the 200 pF down by only
10 mV a cycle. At slow the first skip peaks at 40 uA stand 1.3 mV above
the settled span's highest, just past its 1 mV margin, which gives the
recovery of 1.15 us. The transistors' load steps are not simulated.

### Level change

The level-change record starts regulating at 3.0 V (SEL low, the output at
3.0 V at t = 0), takes SEL high at 20 us and low again at 40 us, and runs
to 100 us, once at no load and once at 40 uA, with a sample every 2.5 ns.
The times run from SEL's edge to the first sample above 3.15 V after SEL
rises and below it after SEL falls; 3.15 V is where the two levels'
windows (2.85 to 3.15 V and 3.15 to 3.45 V) meet. The highest output is
taken over the whole record after SEL rises. READY's low time runs from
its first fall after SEL rises to its last rise before SEL falls; it is 0
if READY never falls, and the sweep fails if READY is still low when SEL
falls.

<!-- model_sweeps level -->
| load | figure | tt | slow | fast |
|---|---|---|---|---|
| 0 uA | SEL rising to 3.15 V (us) | 0.165 | 0.261 | 0.117 |
| 0 uA | highest output after SEL rises (V) | 3.3235 | 3.2993 | 3.3498 |
| 0 uA | READY low after SEL rises (us) | 0.150 | 0.300 | 0.100 |
| 0 uA | SEL falling to below 3.15 V (us) | 12.11 | 18.97 | 10.13 |
| 40 uA | SEL rising to 3.15 V (us) | 0.212 | 0.362 | 0.160 |
| 40 uA | highest output after SEL rises (V) | 3.3154 | 3.2920 | 3.3375 |
| 40 uA | READY low after SEL rises (us) | 0.250 | 0.600 | 0.150 |
| 40 uA | SEL falling to below 3.15 V (us) | 3.06 | 3.82 | 1.94 |

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit ea0c33a; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps level -->

Going up, the switched capacitor's share takes the tap 53 mV below VREF at
once, the comparator asks for a pulse every cycle, and the core lifts the
output at its capability, so READY clears after four decisions and sets
again 0.10 to 0.60 us later. The highest output, 3.29 to 3.35 V, is the
peak of the skip-mode ripple at 3.3 V, with no overshoot beyond it. Going
down at 40 uA, the output's troughs follow the tap's lag down with TAU_DIV,
about half of it to 3.15 V (1.9 to 3.8 us). At no load the divider alone
discharges the 200 pF, 10 to 19 us to 3.15 V (about 30 pC at the divider's
1.5 to 3.7 uA at 3.3 V). READY stays high on the way down at both loads.

![VOUT through the level change at both loads](datasheet/level.png)

### Cold start against the transistors

Time to 2.85 V from a discharged output at 40 uA, us:

| | tt | slow | fast |
|---|---|---|---|
| transistors, startup bench (CI run of commit 5e7cca6) | 2.78 | 4.22 | 2.11 |
| core alone under its drivers (model_start, above) | 2.814 | 4.328 | 2.114 |
| model, cold-start table (records above) | 2.594 | 4.217 | 1.899 |
| model against the transistors | −6.7 % | −0.1 % | −10.0 % |
| model with the equation for every pulse (sweeps at bd81aff) | 1.24 | 1.72 | 0.98 |

The transistor row is from the CI run, not from `make model-params
model-sweeps`; the model rows are those of the tables above. The model's
clamps lift the output to Vin − V_CLAMP at once, where the transistors'
output climbs from 0 V (0.28 V after 0.1 us in the core's run at tt). Both
wait two clock cycles in the EN synchroniser before the first pulse.

### Files

| file | what it holds |
|---|---|
| doc/model/load_CORNER.csv | iload_ua, vout_mean_v, ripple_mv, pin_uw, efficiency_pct: a row a load, SEL low |
| doc/model/load_sel1_CORNER.csv | the same at SEL high |
| doc/model/level.csv | for each load L (0 and 40 uA): t_up_Lua_us, vout_max_Lua_v, ready_low_Lua_us, t_down_Lua_us, a row a corner, with command and commit |
| doc/model/step.csv | the load step's figures, a row a corner, with command and commit |
| doc/model/startup.csv | t_start_us, vout_max_after_start_v, vout_settled_v, a row a corner, with command and commit |
| doc/model/enable.csv | for each time EN is low (1: 10 us, 2: 2 us): en_lowN_us, vout_minN_v, restartN_t_2v85_us, restartN_t_ready_us, a row a corner, with command and commit |
| doc/model/params.csv | the figures that the model and model_start runs printed, a row a corner, with the sweeps' command (which names the runs' folders) and commit |
| build/model_sweeps/step_CORNER.csv, startup_CORNER.csv, enable_CORNER.csv | the traces: time_us, vout_v, iload_ua, en, ready, sel, one sample a clock cycle, 1 ns before CLK rises; not committed |
| build/model_sweeps/level_0ua_CORNER.csv, level_40ua_CORNER.csv | the level change's traces, the same columns, a sample every 2.5 ns; not committed |
| doc/datasheet/load_levels.png, level.png | the curves of the load sweeps at both levels and of the level change, from doc/model/ and the traces by `make model-plots` |


## Planted fault divider_unit_length

tests/faults/divider_unit_length.patch draws the last unit of the divider's
top string 332 um long against 322 um. The divider bench
(`signoff sim signoff/purepump.toml divider --corner C --samples 0` on a
patched copy) gives ratio_error_pct = 0.587 / 0.592 / 0.577 % at tt / slow /
fast, so divider_ratio (within 0.3 %) fails at every corner. The model bench
at tt on a patched copy of commit eb0cf3f moves the model's figure:

| figure | nominal | patched |
|---|---|---|
| ratio | 4.9484 | 4.9790 |
| ratio_shunt | 4.9742 | 5.0051 |
| trip_down_v | 2.9836 | 3.0021 |
| vout_mean_v, model | 3.0079 | 3.0282 |
| vout_transistor_v | 3.0069 | 3.0132 |
| vout_error_mv | 1.05 | 15.05 |

The model moves by 20.3 mV, as the 0.62 % ratio says; the transistors move
by only 6.3 mV because their 4 us run starts from the skip-state .ic, whose
divider nodes are the nominal divider's, and the tap settles with a time
constant of about 4.7 us (the divider alone in
doc/failures/model_divider_tap_offset.md): over the window from 0.5 to 4 us
about 37 % of the shift, 6.8 mV, has arrived.

## Limits

- A skip pulse after an idle cycle follows the equation, with one output
  resistance read near 3 V; the equation's first pulse from a rested core
  at 0.36 V would be three times what the core gives, so the first pulse
  after EN takes the table (doc/failures/model_startup_current.md).
- The table is read as the core charges 200 pF under 40 uA. With less load
  the output rises faster and the core's own nodes take more of the charge,
  so a start at no load is somewhat fast in the model.
- The supply charge of a table pulse is (N+1)q + Q_LOSS, with Q_LOSS read on
  a skip pulse at 3.0 V; the supply current during start-up is not checked
  against the transistors.
- OFFSET is read at SEL low and serves both levels; at SEL high the model
  reads 2.7 to 4.7 mV below the transistors (model bench, above).
- ENQ's hold on the first pulse after EN and the comparator's hysteresis
  (about 2 mV at VOUT) are not modelled.
- The tap takes the speed-up capacitors as matched to the strings, so in
  steady regulation it is VOUT/RATIO. The divider bench gives the tap
  2.3 % short of its final step 100 ns after a 50 mV step at VOUT at SEL
  low and 0.9 % at SEL high (err_early_pct and sel1_err_early_pct,
  `signoff sim signoff/purepump.toml divider --corner tt --samples 0` at
  commit 5d1ca77): the strings' own capacitance to substrate takes a little
  of the fast part, which the transistors' ripple carries to the tap and
  the model's does not.
- The switched capacitor's charge share assumes that SEL has been low for
  several times its string's time constant (the 8-unit string and 1.88 pF,
  about 4.5 us), so that the capacitor holds no charge. After SEL rises,
  the 8-unit string's own charge lifts the tap again by about 2 mV over the
  next microsecond (the loop deck's SEL-rising run), which the model leaves
  out; the core is pumping every cycle then.
- One OFFSET, read at SEL low, serves both levels: the comparator and its
  reference are the same, and only the tap's capacitance differs.
- Above 3.0 V the continuous-pumping table runs on a straight line from
  I_3V0 to no current at Voc, so the climb from 3.0 to 3.3 V after SEL rises
  follows that line.
