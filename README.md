# purepump

purepump is a regulated charge pump IP on IHP SG13G2. It lifts a 1.2 V core
rail (1.08 to 1.32 V, -40 to 125 C) to 3.0 V at up to 40 uA, or to 3.3 V
with the SEL pin high. The core is a
three-stage NCP-2 pump on sg13_hv MOS and cap_cmim flying capacitors
(24.6 pF a stage); a StrongARM comparator compares the divided output with a
0.6 V reference once a cycle and gates the 20 MHz pump clock (skip mode).
Every block is a hand-written SPICE subcircuit in `netlist/`, simulated on
transistors with the kit's models in ngspice.

## Block diagram

```
 CLK ─► clk_buf ─┬─► skip_ctrl ─► GCLK ─► nov_gen ─► P1 P3 (C1, C3)  P2 P4 (C2, C4) ─► pump_core ─► VOUT
 EN  ────────────┼─►  (sync, ICG,  ENQ ─────┘ (P2, P4 held low while ENQ is low)          │ n1 n2 n3 n4
                 │     READY) ─► READY                                                    │
                 │       ▲ PUMP                                                           │
                 └─► RC delay ─► CMPCLK ─► comparator ◄── VFB ◄── divider (rhigh, cmim) ◄─┘
 VREF ──────────────────────────────────────► comparator             ▲
 SEL ─► buf_1 ───────────────────────────────────────────────────────┘ (switch: ratio 4.956 or 5.456)
```

| block | file | what it is |
|---|---|---|
| pump_core | netlist/pump_core.sp | NCP-2 stages 1-2, PMOS stage 3 with its gate pulled to the P1 plate (D1, D13), output PMOS MO with a bootstrapped gate inverter (D2, D3), clamps (D8), well selectors, switches on isolated p-wells tied to their input-side nodes (D13); drawn in layout/ |
| nov_gen | netlist/nov_gen.sp | cross-coupled NAND non-overlap, tapered sg13_lv plate drivers, P2 and P4 held low while ENQ is low |
| clock_gate | netlist/clock_gate.sp | clock buffer, the skip-control logic (kit cells, or co-simulated where the deck picks it), GCLK buffer, RC comparator clock delay squared by a starved inverter |
| skip_ctrl | rtl/skip_ctrl.sv | EN through a two-flop synchroniser into the kit clock gate sg13g2_lgcp_1 with the comparator's decision, ENQ, READY; through the stock OpenROAD flow (flow/), its netlist written as SPICE into build/logic/skip_ctrl.sp by `make logic`, and compiled with the kit's Verilog cell models for co-simulation (netlist/skip_ctrl_cosim.sp, doc/logic_cosimulation.md) |
| comparator | netlist/comparator.sp | StrongARM with a 20/2 um input pair, SR latch, 18 pF VREF decoupling |
| divider | netlist/divider.sp | five equal 300 kOhm rhigh units and a short fixed 3.3 kOhm unit (ratio 4.956, threshold 2.974 V, 2 uA), cmim speed-up pair; at SEL high eight more units and 1.88 pF of cmim from the tap through an hv NMOS switch to VSS (ratio 5.456, threshold 3.274 V) |
| purepump | netlist/purepump.sp | top cell: VDD VSS CLK EN SEL VREF VOUT READY; SEL through a kit buf_1 onto the divider's switch |
| model | model/purepump.sv | real-number model of the whole pump around the RTL (doc/model.md) |

## Results

The whole circuit with the pump core extracted from its layout
(capacitance only), the skip-control logic as the stock flow's routed
netlist (kit cells on transistors where a row judges supply power,
co-simulated in Icarus elsewhere, doc/logic_cosimulation.md), and every
other block as its schematic. The figures below are from `.ci/run` on a
clean clone of commit e4dd12a on 2026-12-25 (`signoff run` of
signoff/purepump.toml and signoff/pump_core.toml, exit 0 in about 2138 s on
8 cores: SIGNOFF OPEN for purepump, spec 38 of 39 with nwell_junction,
which is pending, the only open row, faults 5 of 5 caught; SIGNOFF PASS for
pump_core), read from its spec/values.csv. `.ci/run` on a clean clone of
commit 85d6fbe (the review's refactors of the stress post and the plots,
and documents) gave all 133 figures equal, exit 0 in about 2100 s. The datasheet (doc/datasheet.md)
has the same figures as an electrical table with min, typ and max, the
curves and the noise estimate. Corners of the locked limits: tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C, low cmim), fast (ff, 1.32 V, 125 C, high
cmim). Rows of the startup, regulation, idle_power, stress, level_change,
model, core_iv and pulse benches simulate the extracted core; rows of the
comparator, divider and nov benches are on schematics.

### 3.0 V (SEL low): the specification's rows

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_tt, function: settled mean after a cold start at 40 uA | 2.85 to 3.15 V | 3.017 | 3.023 | 3.016 | startup |
| startup_time: 0 to 2.85 V at 40 uA | at most 20 us | 2.81 | 4.32 | 2.11 | startup |
| vout_mean at 0 / 20 / 40 uA | 2.85 to 3.15 V | 3.003 / 2.999 / 2.995 | 2.992 / 2.988 / 2.984 | 3.015 / 3.011 / 3.007 | regulation |
| vout_mean_mismatch, 16 seeds at 0 and at 40 uA | 2.85 to 3.15 V | 2.992 to 3.020 at 0 uA, 2.980 to 3.012 at 40 uA | | | regulation |
| ripple at 40 uA | at most 150 mV | 70.7 | 49.8 | 92.4 | regulation |
| efficiency at 40 uA | at least 40 % | 51.5 | 55.2 | 43.6 | regulation |
| idle_power | at most 40 uW | 26.0 | | | idle_power |
| hv_stress at 1.32 V, through both levels | at most 3.6 V | 3.270 | 3.283 | 3.254 | stress |
| model_agreement: model against transistors at 40 uA | at most 40 mV | 0.41 | 3.74 | 1.32 | model |
| logic_bench, logic_reset: failures, unknowns after reset | 0 | 0, 0 | | | logic_bench |
| logic_route: router violations | 0 | 0 | | | logic_flow |
| logic slack, setup / hold, 5 % derate | at least 0 ns | | 4.007 / 0.229 | 4.470 / 0.069 | logic_flow |
| substrate_junction at 1.32 V (own row, D8) | at least -0.5 V | -0.172 | -0.156 | -0.223 | stress |
| nwell_junction at 1.32 V (own row, D8) | at most 0.5 V | **1.004** | **1.034** | **0.918** | stress |
| core_current (own row, D13) | at least 69 uA | 230.9 | 140.0 | 312.8 | core_iv |
| mo_reverse_charge (own row, D2, D3) | at most 10 % | 1.05 | 2.44 | 0.43 | pulse |
| plate_edge_separation (own row, D5) | at most 0.5 ns | 0.206 | 0.244 | 0.188 | nov |
| comparator_offset (own row, D7) | within 6 mV | 0.08 | 0.16 | -0.24 | comparator |
| comparator_offset_sigma, 16 seeds (own row, D7) | at most 2.15 mV | 1.69 | | | comparator |
| divider_ratio against 4.956 (own row, D7) | within 0.3 % | -0.028 | -0.024 | -0.033 | divider |
| divider_ratio_sigma, 16 seeds (own row, D7) | at most 0.22 % | 0.192 | | | divider |
| efficiency_stretch at 40 uA (stretch) | at least 55 % | **51.5** | | | regulation |
| load_50u_stretch (stretch) | at least 2.85 V | | 2.982 | | regulation |
| faults: comparator_pair_width, divider_unit_length, gate_from_first_sync_flop, ready_never_cleared, level_cap_on_vss | caught | all five | | | faults check |
| pump_core drc, lvs, pex, faults | no marker, match | pass (SIGNOFF PASS) | | | signoff/pump_core.toml |

### 3.3 V (SEL high): own rows, the specification's moved to 3.3 V +/- 150 mV

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_sel1: settled mean after a cold start at 40 uA | 3.15 to 3.45 V | 3.308 | 3.308 | 3.310 | startup |
| startup_time_sel1: 0 to 3.15 V at 40 uA | at most 20 us | 3.16 | 4.82 | 2.37 | startup |
| vout_mean_sel1 at 0 / 40 uA | 3.15 to 3.45 V | 3.299 / 3.290 | 3.288 / 3.280 | 3.312 / 3.303 | regulation |
| ripple_sel1 at 40 uA | at most 150 mV | 58.4 | 39.5 | 82.7 | regulation |
| efficiency_sel1 at 40 uA, kit-cell logic | at least 40 % | 54.2 | 57.8 | 46.9 | regulation |
| model_agreement_sel1 at 40 uA | at most 40 mV | 2.92 | 4.04 | 2.98 | model |
| level_rise_time: SEL rising to VOUT above 3.15 V, 40 uA | at most 2 us | 0.221 | 0.365 | 0.118 | level_change |
| level_fall_time: SEL falling to VOUT below 3.15 V, 40 uA | at most 8 us | 2.56 | 3.26 | 1.69 | level_change |
| level_overshoot: largest VOUT after SEL rises | at most 3.45 V | 3.303 | 3.281 | 3.332 | level_change |
| level_ready: READY low after SEL rises | 0.05 to 3.3 us | 0.25 | 0.65 | 0.10 | level_change |
| divider_ratio_sel1 against 5.456 | within 0.3 % | -0.034 | -0.028 | -0.047 | divider |
| divider_ratio_sel1_sigma, 16 seeds | at most 0.22 % | 0.180 | | | divider |
| level_step_tap: tap 100 ns after SEL rises, from its new level | at most 10 % of the step | 5.04 | 4.59 | 5.91 | divider |
| largest hv terminal voltage in the SEL-high part of the stress run (in hv_stress) | at most 3.6 V | 3.270 | 3.283 | 3.254 | stress |
| mismatch at 3.3 V, 16 seeds at 40 uA: a make target, not in CI (commit 317a462) | 3.15 to 3.45 V | 3.274 to 3.309 over 15 seeds; seed 15 **stopped by the simulator** at 2.05 us (pending) | | | make mismatch-sel1 |

In the same stress runs the largest hv terminal voltage in the SEL-low part
was 3.190 / 3.212 / 3.167 V, each on the extracted core's g1 pull-down
(drain to source).

Figures in bold are unmet. Since the CI run of commit 5e7cca6 the divider
has wider units (2 x 432 um, for the ratio's sigma) and a 51 um top
capacitor, and the comparator a 20/2 um input pair (its sigma on a new draw
of the seeds was 2.34 mV with 20/1 um, doc/failures/comparator_offset_mismatch.md),
which costs 0.8 of a point of efficiency at fast and 40 uA and 3.9 uW of
idle power. What is not met or not built stands in `signoff/pending`, which
CI prints. The design review findings are in doc/design_review.rst, the
crossings of the ranges in doc/crossings.md, the model in doc/model.md, the
logic's co-simulation in doc/logic_cosimulation.md, and each design failure
met on the way has a note in doc/failures/.

## Layout

The core is drawn by `layout/pump_core.py`, one gdstk script that places the
kit's PCells (sg13_hv MOS, cap_cmim, isolbox) through KLayout and wires them
by hand. Every device size, the isolated NMOS and the capacitor units are in
the tables at the top of the script. Each stage's flying capacitor is a column
of three 74 um cap_cmim units in one orientation, the columns side by side,
with the stage's switches below it. The top plates reach their pump node on
TopMetal2, the plates are labelled on Metal5 at the top of each column, and
every net has one Metal4 track in the channel between the devices and the
capacitors. The isolated NMOS sit in isolboxes whose p-well, deep n-well and
n-well ring are on the device's bulk node: MS1 on VDD, MS2 and MN2 in one on
n1, MNO on n2, and the cascoded g3 pull-down MN3C and MN3 in one on P1
(design review D13). Every well has a tie ring and a VSS substrate ring
around it.

![pump_core layout](doc/pump_core_layout.png)

`make layout` writes build/gds/pump_core.gds and prints the farthest N+ from a
substrate tie (LU.b) and the least space beside a wide line on each metal.
`make layout-png` redraws the picture. `signoff/pump_core.toml` judges the core
alone: the kit's DRC, the LVS match, the capacitance extraction and its own
row, mo_reverse_charge on the pulse bench.

| check | figure | run |
|---|---|---|
| DRC, kit deck (main and extra rules) | no marker | `signoff run signoff/pump_core.toml --only lock,drc,lvs,pex` |
| LVS | 36 devices and 7 ports match | same run |
| area | 112 952 um2 | same run (pump_core.area_um2) |
| wiring capacitance | 1078 fF in all | same run (pump_core.wiring_fF) |
| LU.b farthest N+ from a tie | 6.01 um (at most 20) | `make layout` |
| Metal1 beside a wide line | 1.91 um (at least 0.22) | `make layout` |
| Metal4 beside a wide line | 0.80 um (at least 0.24) | `make layout` |
| Metal5 beside a wide line | 2.80 um (at least 0.6 past 10 um) | `make layout` |
| TopMetal2 beside a wide line | 63.0 um (at least 5) | `make layout` |

Metal2 and Metal3 carry no line wider than 0.39 um. The extracted wiring
capacitance of each pump node, summed over every capacitor on the node in
build/extracted/pump_core.spice (`signoff extract signoff/pump_core.toml
pump_core`), is far below the 1 pF a node that the schematic carried before
the core was drawn (design review D11). Junction and gate capacitance is in the device
models.

| node | n1 | n2 | n3 | n4 | VOUT |
|---|---|---|---|---|---|
| wiring capacitance (fF) | 110.2 | 154.8 | 161.7 | 56.4 | 87.5 |

## Power by block

The regulation bench feeds each block from its own supply source (the top
cell's five instances in bench/supply_split.inc, each VDD pin on its own
source of the same voltage and the divider's top on VOUT through a 0 V
source; tests/test_supply_split.py holds them to netlist/purepump.sp). Its
post prints the mean power of each part over whole skip periods. Figures at
40 uA (kit-cell logic) from the regulation runs of the CI run of commit
e4dd12a, in uW, at 3.0 V and at 3.3 V (SEL high):

| part | figure | tt | slow | fast | tt, 3.3 V | slow, 3.3 V | fast, 3.3 V |
|---|---|---|---|---|---|---|---|
| plate drivers (nov_gen) | p_drivers_uw | 166.1 | 158.9 | 191.9 | 174.9 | 169.2 | 196.4 |
| core input (pump_core VDD) | p_core_uw | 50.2 | 45.5 | 57.4 | 51.4 | 45.6 | 57.9 |
| clock input, skip-control logic, comparator clock and SEL buffer | p_clock_uw | 6.7 | 4.8 | 12.1 | 6.8 | 5.1 | 12.2 |
| comparator | p_comparator_uw | 9.8 | 6.9 | 14.7 | 9.9 | 7.0 | 14.9 |
| divider, from VOUT | p_divider_uw | 5.8 | 4.0 | 9.9 | 7.2 | 4.9 | 12.2 |
| load | p_load_uw | 119.8 | 119.4 | 120.3 | 131.6 | 131.2 | 132.1 |
| supply, all parts | pin_uw | 232.7 | 216.1 | 276.1 | 243.0 | 226.8 | 281.5 |
| efficiency | efficiency_pct | 51.5 % | 55.2 % | 43.6 % | 54.2 % | 57.8 % | 46.9 % |

The core and plates take what reaches VOUT plus p_pump_loss_uw (90.6 /
81.1 / 119.1 uW at 3.0 V, 87.4 / 78.6 / 110.1 uW at 3.3 V), most of it the
skip-mode loss of a pump whose open-circuit level is near 4 VDD, which is
less at the higher level; the rest is the charge that the pump nodes'
parasitic capacitance and the switches' gates and reverse conduction take
each cycle. The comparator's 20/2 um input pair takes 3.9 / 2.8 / 5.2 uW
more than the 20/1 um pair of the CI run of commit 5e7cca6 (5.9 / 4.1 /
9.5 uW there).

## What the project needs

- `signoff`, the project's sign-off command, on PATH. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that
  failed is on the pending list, and is not a sign-off.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`
  (`/opt/pdk` here).
- The stock OpenROAD flow under `$FLOW_HOME` with its ihp-sg13g2 platform,
  and openroad, sta, yosys and iverilog on PATH.
- python3 with numpy, pytest and gdstk (`.ci/run` installs them), and make;
  matplotlib for `make datasheet-plots` only.
- A python with KLayout's module for the layout scripts, named by
  `$PYTHON_EXE` (python3 otherwise); `.ci/run` installs gdstk into it.

## Commands

    make regulation      # the whole pump at tt and 40 uA: prints vout_mean_v, ripple_mv, efficiency_pct and the power of each block
    make core_iv         # the core alone under its drivers, output held from 0.3 to 3.0 V: output current at each level
    make layout          # draws the core into build/gds/pump_core.gds and prints LU.b and the wide-line spaces
    make logic           # the skip-control RTL through the stock flow, then its netlist as SPICE (build/logic/skip_ctrl.sp) and compiled for co-simulation (build/logic/skip_ctrl_cosim)
    make logic_bench     # the self-checking testbench of the logic around the model, in Icarus
    make model           # the model's block runs, the model and the transistors at 40 uA, one corner
    make test            # the measurement, generator and model code's tests

`make regulation CORNER=slow ILOAD=0 SEL=1` picks another corner, load or
level (`make startup` takes SEL too; `make level_change` is the level change
at 40 uA, `make stress` the stress run at 1.32 V); every whole-circuit
target runs `make logic` first. `make logic_gates` runs the
logic testbench on the flow's routed netlist. `make model-params` and `make
model-sweeps` run the model bench and the core's cold-start table at every
corner, then the model's load sweep, load steps, cold start-up and EN
toggles: the traces into build/model_sweeps/ (not committed), the load
sweep and the traces' figures, a row a corner with their command and
commit, into doc/model/, and their tables into doc/model.md and the
datasheet. `make datasheet-plots RUN=...` redraws the datasheet's curves
from a sign-off run's folder and those traces, and `make model-plots` the
model's curves at both levels and of the level change. `make skip-state` runs the
40 us no-load orbit at every corner at both levels (SEL low and high, three
runs at once) and writes the analog .ic lines of bench/skip_state.inc from
the last whole skip period of each, picked by VDD and by the deck's `sel`.
`make mismatch-sel1` runs the regulation bench at SEL high and 40 uA over
16 mismatch seeds at tt, too long for CI, and writes each seed's mean,
ripple and efficiency into doc/mismatch_sel1.csv with its command, commit
and date. `make noise` is the comparator and
divider noise estimate. `make layout-png` redraws doc/pump_core_layout.png,
and `make isolbox` runs the whole circuit with the kit's isolbox at each
isolated p-well at every corner (outside CI, design review D14).
`make signoff` runs every row, corner, sample and fault of both
configurations. `.ci/run` installs what it uses, then runs `make test`,
`make layout` and `make logic` (the flow beside the tests), `signoff run
signoff/purepump.toml` with `signoff run signoff/pump_core.toml` beside it,
and prints `signoff/pending`.

## Time budget

One ngspice run a thread, eight side by side, as `signoff run` does. Times
of single runs in the CI run of commit e4dd12a (from the first to the last
file of each run folder), with the extracted core, the kit-cell logic in
the regulation runs at 40 uA and idle_power, and the co-simulated logic in
the other whole-circuit runs:

| bench | simulated | one run | runs in CI | CPU in all |
|---|---|---|---|---|
| regulation at 40 uA, kit-cell logic, 3.0 V | 4 us from the skip-mode .ic, reltol 5e-4 | 161 to 190 s | 3 at the corners, 16 seeds at tt | 3273 s |
| regulation at no load, co-simulated, 3.0 V | 10.1 / 11 / 7.4 us (slow / tt / fast) from the no-load .ic | 111 to 185 s | 3 at the corners, 16 seeds at tt | 3164 s |
| regulation at 20 and 50 uA, co-simulated, 3.0 V | 4 us | 62 to 75 s | 4 | 280 s |
| regulation at 3.3 V, 0 and 40 uA | 7.6 / 7.6 / 6.1 us at no load, 4 us at 40 uA (kit cells) | 89 to 171 s | 6 | 768 s |
| startup, co-simulated, 3.0 V | 20 us from 0 V | 408 to 454 s | 3 | 1298 s |
| startup, co-simulated, 3.3 V | 12 us from 0 V | 235 to 275 s | 3 | 764 s |
| level_change, co-simulated | 12.7 us: 3.0 V, SEL up at 1 us, down at 4.6 us | 192 to 197 s | 3 | 585 s |
| stress, co-simulated | 10.5 us: start-up at SEL low, SEL up at 4 us, disable at 6.5 us, restart at 8 us | 236 to 258 s | 3 | 736 s |
| idle_power, kit-cell logic | 9.5 us from the no-load .ic | 415 s | 1 | 415 s |
| core_iv, co-simulated clock gate | 1 us, eight cores under their drivers | 181 to 184 s | 3 | 548 s |
| comparator | 6 us of settling, 15 us of ramps, then 3 us | 53 to 58 s | 3 at the corners, 16 seeds at tt | 1035 s |
| divider (both levels), pulse, nov | block benches | 15 to 38 s | 3 each, 16 seeds of divider at tt | 563 s |
| model | block runs, the model and the whole circuit at 40 uA co-simulated, at both levels | 321 to 359 s | 3 | 1012 s |
| logic_bench, logic_flow | Icarus; OpenSTA on the routed logic | a few seconds | 1 each | |

Before `signoff run`, `make logic` runs the stock flow and compiles the
co-simulation (about 90 s on several threads) beside `make test` and `make
layout`. The runs add up to 14 446 s of one core, the faults aside (13 240 s
in the CI run of commit 5e7cca6, before the second level; the plan of
design review D21 estimated 17 200 s), the spec check took 1930 s, its five
faults 164 s, and the whole `.ci/run` about 2138 s (35.6 minutes, from its
start to its log's last line) on 8 cores, past the 30 minutes aimed at
(listed in signoff/pending). The 16 seeds at 3.3 V, about 3460 s more, are
the make target `make mismatch-sel1`. `make regulation` is one regulation
run at load.

## Files

netlist/ (one subcircuit a file), rtl/ (skip_ctrl.sv), flow/ (the stock
flow's configuration, constraints and run script, and logic_flow.py, which
times the routed result), tb/ (the logic's self-checking testbench and its
runner), model/ (the real-number model and its testbenches), bench/
(ngspice decks; fixture.inc is the whole-circuit bench around the top cell;
shunts.inc the 1 TOhm shunts on the core's floating nets; skip_state.inc is
generated by `make skip-state` and skip_registers.inc holds the kit-cell
registers' state; stress_save.inc is generated by `make savelist`;
bench/model/ holds the model bench's block decks), purepump/ (measurement code: waveform reading,
mean, ripple, efficiency, start-up time, skip windows, device stress, the
benches' post scripts, the model bench, sweeps and tables, the skip-state
snapshot, the mismatch table of `make mismatch-sel1`), tests/ (pytest; cases/
written by tests/cases/make_cases.py, faults/ planted bugs), layout/ (the
core's layout script, its rule figures and picture), scripts/ (gm/ID and
delay tables made in ngspice, in scripts/tables/; the gate-level Verilog to
SPICE generator; the co-simulation's Verilog top; the datasheet's
curves), signoff/ (configuration, locked
limits, pending), doc/ (datasheet.md, model.md, logic_cosimulation.md,
design_review.rst, failures/).
