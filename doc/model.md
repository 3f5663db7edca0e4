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
T_DECIDE later. The decision goes into `skip_ctrl` from rtl/skip_ctrl.sv, whose clock
gate (the kit's sg13g2_lgcp_1) gives `gclk`, so the logic in the model is the
RTL itself.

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
the table the tt figures of the model runs of commits eb0cf3f and c3e555e.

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
aa11f16 and the three model_start runs at commit 3a79ac3, three at a time
(between the two commits only the model_start deck changed, which the
model bench does not read). `make model-sweeps` copies them into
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
| cs_pf | 0.639 | 1.598 | -1.206 |
| vsw_v | 0.0196 | -0.0138 | 0.0918 |
| vso_v | 0.0200 | 0.0094 | 0.0696 |
| tau_ns | 6.02 | 5.68 | 7.16 |
| q_pulse_supply_pc | 59.89 | 40.45 | 81.04 |
| q_loss_pc | 5.04 | 4.57 | 7.97 |
| i_fixed_ua (clock gate + comparator) | 9.68 (4.98 + 4.70) | 7.51 (3.83 + 3.67) | 15.05 (8.30 + 6.76) |
| v_clamp_v | 0.841 | 0.893 | 0.778 |
| ratio | 4.9544 | 4.9547 | 4.9540 |
| r_divider_mohm | 1.546 | 2.248 | 0.922 |
| trip_down_v / trip_up_v | 2.9717 / 2.9712 | 2.9693 / 2.9713 | 2.9714 / 2.9734 |
| offset_mv | 0.25 | 0.50 | -0.00 |
| t_cmpclk_ns | 9.26 | 11.49 | 6.64 |
| t_decide_ns | 1.16 | 1.43 | 1.14 |
| i_0v3 … i_3v0 (uA), model_start | 267.5, 201.0, 230.8, 257.0, 263.9, 248.3, 226.3, 217.3 | 121.7, 149.6, 177.1, 195.7, 198.1, 182.8, 160.3, 145.6 | 449.1, 302.2, 284.6, 308.0, 312.9, 290.9, 284.7, 278.3 |
| t_core_start_us (core alone to 2.85 V), model_start | 2.814 | 4.323 | 2.114 |

Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit 3a79ac3 (`make model-params model-sweeps` runs both at one commit); the runs' folders are in the command of each corner's row of doc/model/params.csv.
<!-- /model_sweeps params -->

Cs and Vsw are the equation's effective values at each corner, not device
capacitances or drops: the output resistance also holds the switches'
resistance, so at fast Cs comes out negative
(doc/failures/model_output_resistance.md). The table lies 0 to 30 uA below
the core_iv bench's held outputs: while the output rises, the core's own
nodes take part of the charge (doc/failures/model_startup_current.md).

These runs are the first with the skip-control logic's kit cells in the
clock gate's deck. I_FIXED went from 7.27 / 5.46 / 11.12 uA (tt / slow /
fast, runs of commit eb0cf3f) to 9.95 / 7.75 / 15.35 uA, almost all of it
in the clock gate (the logic's seven flip-flops, clocked every cycle);
Q_LOSS rose by 0.07 to 0.13 pC and T_CMPCLK by 0.05 ns. The core's start-up
now includes the EN synchroniser's two cycles: t_core_start_us went from
2.766 / 4.313 / 2.075 us to 2.814 / 4.323 / 2.114 us. Voc, Cs, Vsw, Vso,
TAU, V_CLAMP, OFFSET and T_DECIDE moved by less than 1 mV, 0.006 pF,
0.005 ns or 0.003 mV. Of the table, the entries read in the first cycles
moved most, I_0V3 by -8.5 / -0.1 / -54.5 uA and I_0V6 by 0.5 / 0.4 /
13.6 uA, then I_2V5 at tt by 5.3 uA; the others by at most 3.1 uA.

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
| vout_mean_v, model | 2.9969 | 2.9837 | 3.0080 |
| vout_transistor_v | 2.9944 | 2.9848 | 3.0051 |
| vout_error_mv (model_agreement, at most 40) | 2.51 | 1.11 | 2.89 |
| efficiency_pct, model | 51.9 | 57.6 | 43.5 |
| efficiency_transistor_pct | 52.1 | 56.6 | 45.0 |
| ripple_mv, model | 73.6 | 51.0 | 95.4 |
| ripple_transistor_mv | 71.2 | 49.9 | 94.3 |

Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit 3a79ac3 (`make model-params model-sweeps` runs both at one commit); the runs' folders are in the command of each corner's row of doc/model/params.csv.
<!-- /model_sweeps agreement -->

Before the loop deck ran under the node shunts (commit bd81aff) the model
read 15.5 / 23.1 / 7.1 mV low. The bench lists vout_error_mv and
vout_error_sel1_mv under as_printed: a figure of about 1 mV against a
40 mV limit is in millivolts.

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
| core, open (1.51 us) | 127.9 s | 146.1 s | 123.6 s |
| pulse (1.06 us) | 70.7 s | 80.3 s | 70.9 s |
| clamp (op) | 0.4 s | 0.8 s | 0.5 s |
| loop (9.4 us of divider and comparator) | 19.6 s | 25.4 s | 21.1 s |
| model in Icarus | 0.4 s | 0.4 s | 0.6 s |
| whole circuit at 40 uA (4 us) | 94.0 s | 94.9 s | 100.0 s |
| model_start, outside CI | 238.1 s | 393.8 s | 173.6 s |

Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit 3a79ac3 (`make model-params model-sweeps` runs both at one commit); the runs' folders are in the command of each corner's row of doc/model/params.csv.
<!-- /model_sweeps time -->

CPU_ADDED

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
| 0 | 3.0057 |  | 2.9930 |  | 3.0177 |  |
| 5 | 3.0047 | 31.3 | 2.9920 | 39.5 | 3.0165 | 21.4 |
| 10 | 3.0035 | 41.4 | 2.9909 | 47.4 | 3.0150 | 30.2 |
| 15 | 3.0029 | 44.9 | 2.9897 | 51.3 | 3.0141 | 35.7 |
| 20 | 3.0016 | 46.9 | 2.9883 | 53.9 | 3.0125 | 38.7 |
| 25 | 3.0000 | 49.1 | 2.9890 | 55.3 | 3.0117 | 41.2 |
| 30 | 2.9989 | 50.8 | 2.9863 | 56.0 | 3.0102 | 42.6 |
| 35 | 2.9979 | 51.6 | 2.9855 | 56.4 | 3.0091 | 43.2 |
| 40 | 2.9968 | 51.9 | 2.9837 | 57.0 | 3.0078 | 44.5 |
| 45 | 2.9902 | 52.3 | 2.9846 | 57.9 | 3.0068 | 44.8 |
| 50 | 2.9945 | 52.9 | 2.9821 | 58.2 | 3.0021 | 45.6 |

At no load the model takes 21.8 / 14.6 / 39.0 uW from the supply (tt / slow / fast).

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit 3a79ac3; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps load -->

The transistors' idle_power row gives 22.1 uW at tt at no load (CI run of
commit 5e7cca6).

At SEL high (3.3 V), the same sweep:

<!-- model_sweeps load_sel1 -->
<!-- /model_sweeps load_sel1 -->

LOAD_SEL1_NOTE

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
| step | mean at no load before the step (V) | 3.0081 | 2.9964 | 3.0179 |
| step | lowest within 10 us of 0 to 40 uA (V) | 2.9580 | 2.9574 | 2.9582 |
| step | undershoot below the mean before the step (mV) | 50.1 | 38.9 | 59.7 |
| step | recovery into the settled span at 40 uA (us) | 0.00 | 0.00 | 0.00 |
| step | mean at 40 uA (V) | 2.9933 | 2.9799 | 3.0044 |
| step | highest within 10 us of 40 to 0 uA (V) | 3.0402 | 3.0158 | 3.0634 |
| step | overshoot above the mean at 40 uA (mV) | 46.9 | 35.9 | 59.0 |
| step | recovery into the settled span at no load (us) | 0.00 | 0.00 | 0.00 |
| step | mean at no load, last 10 us (V) | 3.0041 | 2.9967 | 3.0208 |
| startup | cold start to 2.85 V (us) | 2.595 | 4.217 | 1.900 |
| startup | highest after 2.85 V (V) | 3.0277 | 3.0035 | 3.0504 |
| startup | settled mean from 3 us after 2.85 V (V) | 2.9931 | 2.9799 | 3.0041 |
| enable | lowest output, EN low 10 us (V) | 0.943 | 0.950 | 0.921 |
| enable | EN high to 2.85 V after 10 us low (us) | 1.967 | 2.753 | 1.625 |
| enable | EN high to READY after 10 us low (us) | 2.275 | 3.075 | 1.825 |
| enable | lowest output, EN low 2 us (V) | 2.596 | 2.600 | 2.628 |
| enable | EN high to 2.85 V after 2 us low (us) | 0.393 | 0.536 | 0.308 |
| enable | EN high to READY after 2 us low (us) | 0.625 | 0.925 | 0.525 |

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit 3a79ac3; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps records -->

The undershoot and overshoot are the skip-mode ripple of the new load:
the lowest output after the step and the highest after the release lie
within 0.2 mV of the lowest and highest of the settled span: the
comparator decides every cycle, and 40 uA takes the 200 pF down by only
10 mV a cycle. The transistors' load steps are not simulated.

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
<!-- /model_sweeps level -->

LEVEL_NOTE

![VOUT through the level change at both loads](datasheet/level.png)

### Cold start against the transistors

Time to 2.85 V from a discharged output at 40 uA, us:

| | tt | slow | fast |
|---|---|---|---|
| transistors, startup bench (CI run of commit 5e7cca6) | 2.78 | 4.22 | 2.11 |
| core alone under its drivers (model_start, above) | 2.814 | 4.323 | 2.114 |
| model, cold-start table (records above) | 2.595 | 4.217 | 1.900 |
| model against the transistors | −6.7 % | 0.0 % | −10.1 % |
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
- OFFSET holds the shift of the divider's tap by the whole-circuit fixture's
  1 GOhm node shunts (about 15 mV at VOUT), which the circuit itself does
  not have; the model follows the benches it is judged against.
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
