# Real-number model

model/purepump.sv (module `purepump_model`) is a real-number SystemVerilog
model of the whole pump, for the records that transistors cannot afford. It
implements the specification's equation

    Vout = Vin + N[C/(C+Cs)·Vclk − Vsw − Iout/((C+Cs)f)] − Vso,  N = 3, Vclk = Vin

pulse by pulse. Every figure in this document comes from the model unless it
is marked as transistors; the transistor figures are the schematic blocks
with the extracted core, as in the sign-off runs.

## How the model works

Each rising edge of the gated clock delivers the charge that the equation's
open-circuit level Voc = Vin + N[C/(C+Cs)·Vin − Vsw] − Vso and output
resistance R = N/((C+Cs)f) give at the present output:
q = (Voc − VOUT)/(R f) = (C+Cs)(Voc − VOUT)/N. The charge reaches VOUT with
the delivery time constant TAU. The 200 pF output is discharged continuously
by the load and by the divider (VOUT/R_DIV), and the clamp diodes hold it at
no less than Vin − V_CLAMP.

The comparator samples VOUT/RATIO + OFFSET against VREF = 0.6 V once a
cycle, T_CMPCLK after CLK falls, and its decision (`pump`) changes T_DECIDE
later. The decision goes into `skip_ctrl` from rtl/skip_ctrl.sv, whose clock
gate (the kit's sg13g2_lgcp_1) gives `gclk`, so the logic in the model is the
RTL itself.

The supply charge `q_supply` counts, for each pulse, (N+1)q plus Q_LOSS (the
plate drivers' and switches' charge beyond the ideal), the fixed current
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
The defaults in the model are the tt figures of the CI run of commit e9e5917.

| parameter | meaning | block run (deck) |
|---|---|---|
| C | flying capacitor a stage: 24.6 pF times the corner's cmim factor (0.9 slow, 1.1 fast) | none |
| Voc (printed) | open-circuit level | core.sp: the core under clock gate and nov_gen, output open, 1.51 us, highest level in the last 0.2 us |
| CS | from R = (Voc − 3.0 V)/(q f), C + Cs = N/(R f) | pulse.sp: clock gate, nov_gen and core, output held at 3.0 V, one gated pulse every 250 ns, the third measured |
| VSO | n3 − VOUT at the end of the measured transfer | pulse.sp |
| VSW | the rest of the equation's Voc, (Vin + N·C/(C+Cs)·Vin − Vso − Voc)/N | from the three above |
| TAU | gated clock edge to 63 % of the pulse's charge | pulse.sp |
| Q_LOSS | supply charge of the pulse (drivers, core, the clock gate's extra) less (N+1)q | pulse.sp |
| I_FIXED | clock gate and comparator, idle cycles before the first pulse | pulse.sp (a comparator on the clock gate's comparator clock) |
| T_CMPCLK | CLK falling at the pin to the comparator clock rising | pulse.sp |
| V_CLAMP | Vin − VOUT with the plates low and 40 uA of load | clamp.sp (operating point) |
| RATIO, R_DIV | divider ratio and resistance at 3.04 V | loop.sp (operating point) |
| OFFSET | VREF − trip/RATIO, the trip the mean of the trip points on ramps of 2.5 mV a cycle down and up | loop.sp: divider and comparator, VREF through 10 kOhm, comparator clock through an inv_1 |
| T_DECIDE | comparator clock to decision on a ramp of 10 mV a cycle (40 uA on 200 pF) | loop.sp |

The bench's figures of one run a corner, `make model-params`
(`signoff sim signoff/purepump.toml model --corner C --samples 0`) at commit
bd81aff:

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
| r_divider_mohm | 1.547 | 2.249 | 0.922 |
| trip_down_v / trip_up_v | 2.9656 / 2.9675 | 2.9657 / 2.9677 | 2.9678 / 2.9697 |
| offset_mv | 0.504 | 0.504 | 0.000 |
| t_cmpclk_ns | 9.20 | 11.41 | 6.59 |
| t_decide_ns | 1.15 | 1.42 | 1.14 |

Cs and Vsw are the equation's effective values at each corner, not device
capacitances or drops: the output resistance also holds the switches'
resistance, so at fast Cs comes out negative
(doc/failures/model_output_resistance.md).

## Agreement with the transistors at 40 uA

The bench runs the model in Icarus (model/purepump_tb.sv, 40 us, the mean
over whole skip periods after 10 us) and the whole circuit on transistors
(bench/model/circuit.sp: the fixture of the regulation bench, 4 us from the
skip-state .ic, whole skip periods after 0.5 us). Same runs as above:

| figure | tt | slow | fast |
|---|---|---|---|
| vout_mean_v, model | 2.9914 | 2.9804 | 3.0043 |
| vout_transistor_v | 3.0069 | 3.0035 | 3.0114 |
| vout_error_mv (model_agreement, at most 40) | 15.5 | 23.1 | 7.1 |
| efficiency_pct, model | 52.6 | 56.9 | 44.0 |
| efficiency_transistor_pct | 51.5 | 56.0 | 44.8 |
| ripple_mv, model | 73.5 | 50.6 | 94.9 |
| ripple_transistor_mv | 68.3 | 48.7 | 93.0 |

The model reads low at every corner. The block runs put the comparator's
trip at 2.966 V at tt; in the whole circuit the divider's tap sits 3.1 mV
below VOUT/ratio and the trip near 2.984 V. The cause is open
(doc/failures/model_divider_tap_offset.md).

## CPU time

One core a run, the parts one after another (`time_*_s` figures of the
runs above):

| part | tt | slow | fast |
|---|---|---|---|
| core, open (1.51 us) | 42.9 s | 42.3 s | 38.6 s |
| pulse (1.06 us) | 29.2 s | 26.3 s | 26.5 s |
| clamp (op) | 0.4 s | 0.3 s | 0.3 s |
| loop (9.4 us of divider and comparator) | 20.1 s | 19.6 s | 18.4 s |
| model in Icarus | 0.3 s | 0.6 s | 0.5 s |
| whole circuit at 40 uA (4 us) | 110.5 s | 118.4 s | 95.6 s |
| whole command, wall | 206 s | 210 s | 182 s |

## Sweeps

`make model-sweeps` runs `python3 -m purepump.model_sweeps` at each corner
with the parameters that `make model-params` wrote under build/model/, and
writes the CSVs under doc/model/. Figures below are from that run at commit
bd81aff, with the parameters above (Vin 1.2 / 1.08 / 1.32 V). Each load point
runs 60 us and takes the mean over whole skip periods after 10 us.

### Efficiency and mean output against load

| load (uA) | tt mean (V) | tt efficiency (%) | slow mean (V) | slow efficiency (%) | fast mean (V) | fast efficiency (%) |
|---|---|---|---|---|---|---|
| 0 | 3.0007 |  | 2.9891 |  | 3.0138 |  |
| 5 | 3.0004 | 33.1 | 2.9880 | 40.3 | 3.0127 | 23.0 |
| 10 | 2.9984 | 41.8 | 2.9870 | 48.4 | 3.0115 | 32.5 |
| 15 | 2.9973 | 45.8 | 2.9859 | 52.5 | 3.0102 | 37.7 |
| 20 | 2.9962 | 48.1 | 2.9849 | 53.8 | 3.0089 | 39.7 |
| 25 | 2.9955 | 49.7 | 2.9835 | 55.4 | 3.0081 | 41.6 |
| 30 | 2.9939 | 50.7 | 2.9826 | 55.6 | 3.0068 | 43.4 |
| 35 | 2.9931 | 51.1 | 2.9822 | 56.5 | 3.0056 | 44.4 |
| 40 | 2.9914 | 52.4 | 2.9804 | 56.7 | 3.0042 | 44.7 |
| 45 | 2.9896 | 52.2 | 2.9787 | 57.6 | 3.0031 | 45.6 |
| 50 | 2.9895 | 52.6 | 2.9784 | 57.4 | 3.0001 | 46.1 |

At no load the model takes 19.0 / 13.4 / 33.9 uW from the supply (tt / slow / fast);
the transistors' idle_power row gives 21.9 uW at tt.

### Load steps, cold start and EN

| record | figure | tt | slow | fast |
|---|---|---|---|---|
| step | mean at no load (V) | 3.004 | 2.988 | 3.011 |
| step | lowest after 0 to 40 uA (V) | 2.953 | 2.954 | 2.954 |
| step | mean at 40 uA (V) | 2.988 | 2.976 | 3.001 |
| step | highest after 40 to 0 uA (V) | 3.035 | 3.012 | 3.060 |
| startup | cold start to 2.85 V (us) | 1.24 | 1.72 | 0.98 |
| startup | settled mean after the start (V) | 2.988 | 2.977 | 3.000 |
| enable | lowest output, EN low 10 us (V) | 0.936 | 0.955 | 0.929 |
| enable | EN high to 2.85 V after 10 us low (us) | 1.06 | 1.43 | 0.87 |
| enable | EN high to READY after 10 us low (us) | 1.27 | 1.68 | 1.02 |
| enable | EN high to 2.85 V after 2 us low (us) | 0.31 | 0.43 | 0.24 |
| enable | EN high to READY after 2 us low (us) | 0.53 | 0.68 | 0.42 |

The load step starts at 3.0 V with no load, steps 0 to 40 uA at 20 us
and back to 0 at 60 us. The cold start begins at 0 V with 40 uA of load;
the clamps lift the output to Vin − V_CLAMP at once. The EN record holds
40 uA, takes EN low for 10 us at 20 us and for 2 us at 50 us.

The model starts up 2 to 4 times faster than the transistors: the startup
bench's t_start_us is 2.77 / 4.31 / 2.07 us (CI run of commit e9e5917). The
equation's output resistance, read near 3 V, gives the core 0.49 to 0.71 mA
at 1 V, where the transistor core gives as little as 140 to 313 uA (core_iv's
least current from 0.3 to 2.85 V, same CI run). Start-up
and restart times from the model are therefore not figures of the circuit.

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
at tt on the patched copy moves the model's figure:

| figure | nominal | patched |
|---|---|---|
| ratio | 4.9484 | 4.9790 |
| trip_down_v | 2.9656 | 2.9864 |
| vout_mean_v, model | 2.9914 | 3.0111 |
| vout_transistor_v | 3.0069 | 3.0132 |
| vout_error_mv | 15.5 | 2.0 |

## Limits

- The model has one linear output resistance, read near 3 V. Below about
  2.5 V the transistor core gives far less current, so start-up and restart
  are fast in the model.
- The trip comes from the block runs; the whole circuit's trip is higher
  (above).
- ENQ's hold on the first pulse after EN and the comparator's hysteresis
  (about 2 mV at VOUT) are not modelled.
