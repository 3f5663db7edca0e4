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

The comparator samples VOUT/RATIO + OFFSET against VREF = 0.6 V once a
cycle, T_CMPCLK after CLK falls, and its decision (`pump`) changes T_DECIDE
later. The decision goes into `skip_ctrl` from rtl/skip_ctrl.sv, whose clock
gate (the kit's sg13g2_lgcp_1) gives `gclk`, so the logic in the model is the
RTL itself.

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
the table the tt figures of the runs below.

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
| OFFSET | VREF − trip/RATIO, the trip the mean of the trip points on ramps of 2.5 mV a cycle down and up | loop.sp: divider and comparator, VREF through 10 kOhm, comparator clock through an inv_1, with the whole-circuit fixture's 1 GOhm node shunts |
| T_DECIDE | comparator clock to decision on a ramp of 10 mV a cycle (40 uA on 200 pF) | loop.sp |

I_FIXED is read from whatever netlist/clock_gate.sp holds, so the skip
control logic's own cells reach the model through the next model bench run.

OFFSET holds the comparator's own offset and kickback and the shift of the
tap by the fixture's `.options rshunt=1e9`: 1 GOhm from every node of the
1.5 MOhm divider (its rhigh models' inner nodes too) to ground lowers the
tap by 3.0 mV at tt, so every whole-circuit run regulates about 15 mV higher
than the divider alone would (doc/failures/model_divider_tap_offset.md).
ratio_shunt below is the divider's ratio at its operating point with the
shunts.

The bench's figures, one run a corner,
`signoff sim signoff/purepump.toml model --corner C --samples 0` at commit
eb0cf3f, and `signoff sim signoff/purepump.toml model_start --corner C
--samples 0` on the start deck of commit c3e555e:

| figure | tt | slow | fast |
|---|---|---|---|
| voc_v | 4.627 | 4.130 | 5.116 |
| q_pulse_pc, into 3.0 V | 13.60 | 8.84 | 18.17 |
| r_out_kohm | 5.98 | 6.39 | 5.82 |
| c_pf | 24.60 | 22.14 | 27.06 |
| cs_pf | 0.475 | 1.318 | -1.296 |
| vsw_v | 0.0287 | 0.0001 | 0.0986 |
| vso_v | 0.0192 | 0.0072 | 0.0675 |
| tau_ns | 5.99 | 5.45 | 7.14 |
| q_pulse_supply_pc | 59.88 | 40.46 | 81.04 |
| q_loss_pc | 5.50 | 5.11 | 8.35 |
| i_fixed_ua (clock gate + comparator) | 7.27 (2.54 + 4.72) | 5.46 (1.77 + 3.69) | 11.12 (4.35 + 6.77) |
| v_clamp_v | 0.841 | 0.893 | 0.778 |
| ratio | 4.9484 | 4.9487 | 4.9479 |
| ratio_shunt | 4.9742 | 4.9863 | 4.9633 |
| r_divider_mohm | 1.547 | 2.249 | 0.922 |
| trip_down_v / trip_up_v | 2.9836 / 2.9830 | 2.9883 / 2.9902 | 2.9770 / 2.9790 |
| offset_mv | -2.88 | -4.05 | -1.87 |
| t_cmpclk_ns | 9.20 | 11.41 | 6.59 |
| t_decide_ns | 1.16 | 1.43 | 1.14 |
| i_0v3 … i_3v0 (uA), model_start | 276.0, 200.5, 230.2, 256.6, 264.1, 243.0, 226.6, 218.0 | 121.8, 149.2, 176.8, 195.5, 198.1, 182.6, 158.6, 145.9 | 503.6, 288.6, 281.5, 306.2, 312.1, 290.4, 286.2, 276.8 |
| t_core_start_us (core alone to 2.85 V), model_start | 2.766 | 4.313 | 2.075 |

Cs and Vsw are the equation's effective values at each corner, not device
capacitances or drops: the output resistance also holds the switches'
resistance, so at fast Cs comes out negative
(doc/failures/model_output_resistance.md). The table lies 0 to 30 uA below
the core_iv bench's held outputs: while the output rises, the core's own
nodes take part of the charge (doc/failures/model_startup_current.md).

## Agreement with the transistors at 40 uA

The bench runs the model in Icarus (model/purepump_tb.sv, 40 us, the mean
over whole skip periods after 10 us) and the whole circuit on transistors
(bench/model/circuit.sp: the fixture of the regulation bench, 4 us from the
skip-state .ic, whole skip periods after 0.5 us). Same runs as above:

| figure | tt | slow | fast |
|---|---|---|---|
| vout_mean_v, model | 3.0079 | 3.0028 | 3.0131 |
| vout_transistor_v | 3.0069 | 3.0035 | 3.0114 |
| vout_error_mv (model_agreement, at most 40) | 1.05 | 0.73 | 1.72 |
| efficiency_pct, model | 52.8 | 57.6 | 44.8 |
| efficiency_transistor_pct | 51.5 | 56.0 | 44.8 |
| ripple_mv, model | 72.4 | 49.7 | 94.6 |
| ripple_transistor_mv | 68.3 | 48.7 | 93.0 |

Before the loop deck ran under the node shunts (commit bd81aff) the model
read 15.5 / 23.1 / 7.1 mV low. The bench lists vout_error_mv under
as_printed: a figure of about 1 mV against a 40 mV limit is in millivolts.

## CPU time

One core a run, the parts one after another (`time_*_s` figures of the
model bench runs above, repeated at eb0cf3f with the same figures, two at a
time; model_start's own runs):

| part | tt | slow | fast |
|---|---|---|---|
| core, open (1.51 us) | 46.2 s | 44.2 s | 48.2 s |
| pulse (1.06 us) | 25.6 s | 24.1 s | 24.5 s |
| clamp (op) | 0.3 s | 0.3 s | 0.3 s |
| loop (9.4 us of divider and comparator) | 21.7 s | 19.3 s | 19.6 s |
| model in Icarus | 0.5 s | 0.5 s | 0.5 s |
| whole circuit at 40 uA (4 us) | 99.0 s | 95.5 s | 92.7 s |
| whole model command, wall | 196 s | 186 s | 189 s |
| model_start (3.06 / 4.77 / 2.31 us to 3.1 V), outside CI | 95.3 s | 142.8 s | 62.9 s |

## Sweeps

`make model-sweeps` runs `python3 -m purepump.model_sweeps` at each corner
with the parameters and the table that `make model-params` wrote under
build/, and writes the CSVs under doc/model/. Figures below are from that
run with the parameters and tables above (Vin 1.2 / 1.08 / 1.32 V). Each
load point runs 60 us and takes the mean over whole skip periods after
10 us.

### Efficiency and mean output against load

| load (uA) | tt mean (V) | tt efficiency (%) | slow mean (V) | slow efficiency (%) | fast mean (V) | fast efficiency (%) |
|---|---|---|---|---|---|---|
| 0 | 3.0170 |  | 3.0112 |  | 3.0228 |  |
| 5 | 3.0161 | 33.2 | 3.0102 | 41.4 | 3.0218 | 23.0 |
| 10 | 3.0156 | 42.0 | 3.0091 | 48.6 | 3.0206 | 33.4 |
| 15 | 3.0137 | 46.0 | 3.0077 | 52.1 | 3.0195 | 37.8 |
| 20 | 3.0126 | 47.8 | 3.0068 | 54.1 | 3.0178 | 39.3 |
| 25 | 3.0114 | 49.4 | 3.0059 | 55.3 | 3.0181 | 41.7 |
| 30 | 3.0102 | 50.5 | 3.0046 | 55.9 | 3.0162 | 42.6 |
| 35 | 3.0088 | 51.7 | 3.0031 | 57.0 | 3.0143 | 44.0 |
| 40 | 3.0079 | 52.7 | 3.0028 | 57.5 | 3.0133 | 44.8 |
| 45 | 3.0062 | 53.0 | 3.0014 | 57.6 | 3.0116 | 45.4 |
| 50 | 3.0053 | 53.4 | 3.0025 | 57.9 | 3.0101 | 46.2 |

At no load the model takes 19.0 / 12.5 / 34.0 uW from the supply (tt / slow / fast);
the transistors' idle_power row gives 21.9 uW at tt.

### Load steps, cold start and EN

| record | figure | tt | slow | fast |
|---|---|---|---|---|
| step | mean at no load (V) | 3.015 | 3.009 | 3.024 |
| step | lowest after 0 to 40 uA (V) | 2.970 | 2.976 | 2.964 |
| step | mean at 40 uA (V) | 3.004 | 2.999 | 3.010 |
| step | highest after 40 to 0 uA (V) | 3.051 | 3.033 | 3.069 |
| startup | cold start to 2.85 V (us) | 2.604 | 4.224 | 1.917 |
| startup | settled mean after the start (V) | 3.004 | 2.999 | 3.010 |
| enable | lowest output, EN low 10 us (V) | 0.948 | 0.956 | 0.888 |
| enable | EN high to 2.85 V after 10 us low (us) | 1.975 | 2.750 | 1.661 |
| enable | EN high to READY after 10 us low (us) | 2.225 | 3.175 | 1.875 |
| enable | EN high to 2.85 V after 2 us low (us) | 0.407 | 0.569 | 0.311 |
| enable | EN high to READY after 2 us low (us) | 0.675 | 0.925 | 0.525 |

The load step starts at 3.0 V with no load, steps 0 to 40 uA at 20 us
and back to 0 at 60 us. The cold start begins at 0 V with 40 uA of load;
the clamps lift the output to Vin − V_CLAMP at once. The EN record holds
40 uA, takes EN low for 10 us at 20 us and for 2 us at 50 us.

### Cold start against the transistors

Time to 2.85 V from a discharged output at 40 uA, us:

| | tt | slow | fast |
|---|---|---|---|
| transistors, startup bench (CI run of commit e9e5917) | 2.77 | 4.31 | 2.07 |
| core alone under its drivers (model_start, above) | 2.766 | 4.313 | 2.075 |
| model, cold-start table (sweeps above) | 2.604 | 4.224 | 1.917 |
| model against the transistors | −6.0 % | −2.0 % | −7.4 % |
| model with the equation for every pulse (sweeps at bd81aff) | 1.24 | 1.72 | 0.98 |

The netlists have not changed since e9e5917. The model's clamps lift the
output to Vin − V_CLAMP at once, where the transistors' output climbs from
0 V (0.28 V after 0.1 us in the core's run at tt). The model waits two
clock cycles in the RTL's EN synchroniser before its first pulse, which the
transistors' clock gate of these runs does not have.

### CSV files

| file | columns |
|---|---|
| load_CORNER.csv | iload_ua, vout_mean_v, ripple_mv, pin_uw, efficiency_pct |
| step_CORNER.csv, startup_CORNER.csv, enable_CORNER.csv | time_us, vout_v, iload_ua, en, ready |

The three trace files hold one sample a clock cycle, 1 ns before CLK rises.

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
