# purepump

purepump is a regulated charge pump IP on IHP SG13G2. It lifts a 1.2 V core
rail (1.08 to 1.32 V, -40 to 125 C) to 3.0 V at up to 40 uA. The core is a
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
 VREF ──────────────────────────────────────► comparator
```

| block | file | what it is |
|---|---|---|
| pump_core | netlist/pump_core.sp | NCP-2 stages 1-2, PMOS stage 3 with its gate pulled to the P1 plate (D1, D13), output PMOS MO with a bootstrapped gate inverter (D2, D3), clamps (D8), well selectors, switches on isolated p-wells tied to their input-side nodes (D13); drawn in layout/ |
| nov_gen | netlist/nov_gen.sp | cross-coupled NAND non-overlap, tapered sg13_lv plate drivers, P2 and P4 held low while ENQ is low |
| clock_gate | netlist/clock_gate.sp | clock buffer, the skip-control logic, GCLK buffer, RC comparator clock delay squared by a starved inverter |
| skip_ctrl | rtl/skip_ctrl.sv | EN through a two-flop synchroniser into the kit clock gate sg13g2_lgcp_1 with the comparator's decision, ENQ, READY; through the stock OpenROAD flow (flow/), its netlist written as SPICE into build/logic/skip_ctrl.sp by `make logic` |
| comparator | netlist/comparator.sp | StrongARM with a 20/1 um input pair, SR latch, 18 pF VREF decoupling |
| divider | netlist/divider.sp | five equal 300 kOhm rhigh units and a short fixed unit (ratio 4.95, threshold 2.97 V, 2 uA), cmim speed-up pair |
| purepump | netlist/purepump.sp | top cell: VDD VSS CLK EN VREF VOUT READY |
| model | model/purepump.sv | real-number model of the whole pump around the RTL (doc/model.md) |

## Results

The whole circuit with the pump core extracted from its layout
(capacitance only), the skip-control logic as the stock flow's netlist of
kit cells, and every other block as its schematic. The figures below are
from `.ci/run` on a clean clone of commit 1fc8a3e on 2026-12-24 (`signoff
run` of signoff/purepump.toml and signoff/pump_core.toml, exit 0 in 3787 s
on 8 cores: SIGNOFF OPEN for purepump with nwell_junction, which is
pending, its only open row and its faults check passed, SIGNOFF PASS for
pump_core), read from its spec/values.csv. The run of commit 343e435 before
it gave the same figure for every row except model_agreement, whose bench
could not run its block decks there. The datasheet (doc/datasheet.md) has
the same figures as an electrical table with min, typ and max, the curves
and the noise estimate. Corners of the locked limits: tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C, low cmim), fast (ff, 1.32 V, 125 C, high cmim).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_tt, function: settled mean after a cold start at 40 uA | 2.85 to 3.15 V | 3.016 | 3.018 | 3.016 | startup |
| startup_time: 0 to 2.85 V at 40 uA | at most 20 us | 2.81 | 4.32 | 2.11 | startup |
| vout_mean at 0 / 20 / 40 uA | 2.85 to 3.15 V | 3.011 / 3.009 / 3.007 | 3.008 / 3.007 / 3.004 | 3.017 / 3.014 / 3.011 | regulation |
| vout_mean_mismatch, 16 seeds at 0 and at 40 uA | 2.85 to 3.15 V | 2.992 to 3.022 at 0 uA, 2.987 to 3.018 at 40 uA | | | regulation |
| ripple at 40 uA | at most 150 mV | 68.3 | 48.6 | 93.0 | regulation |
| efficiency at 40 uA | at least 40 % | 50.7 | 55.3 | 43.8 | regulation |
| idle_power | at most 40 uW | 25.2 | | | idle_power |
| hv_stress at 1.32 V | at most 3.6 V | 3.174 | 3.192 | 3.154 | stress |
| model_agreement: model against transistors at 40 uA | at most 40 mV | 1.00 | 0.80 | 2.09 | model |
| logic_bench, logic_reset: failures, unknowns after reset | 0 | 0, 0 | | | logic_bench |
| logic_route: router violations | 0 | 0 | | | logic_flow |
| logic slack, setup / hold, 5 % derate | at least 0 ns | | 4.007 / 0.229 | 4.470 / 0.069 | logic_flow |
| substrate_junction at 1.32 V (own row, D8) | at least -0.5 V | -0.196 | -0.172 | -0.230 | stress |
| nwell_junction at 1.32 V (own row, D8) | at most 0.5 V | **1.004** | **1.051** | **0.918** | stress |
| core_current (own row, D13) | at least 69 uA | 230.9 | 140.0 | 312.8 | core_iv |
| mo_reverse_charge (own row, D2, D3) | at most 10 % | 1.05 | 2.44 | 0.43 | pulse |
| plate_edge_separation (own row, D5) | at most 0.5 ns | 0.206 | 0.244 | 0.188 | nov |
| comparator_offset (own row, D7) | within 6 mV | -0.49 | -0.04 | -1.94 | comparator |
| comparator_offset_sigma, 16 seeds (own row, D7) | at most 2.15 mV | 2.02 | | | comparator |
| divider_ratio (own row, D7) | within 0.3 % | -0.032 | -0.027 | -0.042 | divider |
| divider_ratio_sigma, 16 seeds (own row, D7) | at most 0.22 % | 0.209 | | | divider |
| efficiency_stretch at 40 uA (stretch) | at least 55 % | **50.7** | | | regulation |
| load_50u_stretch (stretch) | at least 2.85 V | | 3.001 | | regulation |
| faults: comparator_pair_width, divider_unit_length, gate_from_first_sync_flop, ready_never_cleared | caught | all four | | | faults check |
| pump_core drc, lvs, pex, faults | no marker, match | pass (SIGNOFF PASS) | | | signoff/pump_core.toml |

Figures in bold are unmet. Against the CI run of commit e9e5917, before
the skip-control logic joined the circuit, the logic's cells take 3.7 /
2.8 / 6.4 uW more at 40 uA (efficiency 51.5 / 56.0 / 44.8 % then) and
3.3 uW more at no load (21.9 uW then); the synchroniser delays the first
gated pulse by two clock cycles (start-up 2.77 / 4.31 / 2.07 us then); the
regulated means are unchanged to 0.1 mV, and the lowest mismatch mean at
40 uA fell from 2.997 to 2.987 V. Every printed mean sits about 15 / 23 /
9 mV above that of the circuit itself, because the testbenches' 1 GOhm node
shunts load the divider (design review R3). What is not met or not built
stands in `signoff/pending`, which CI prints. The design review findings
are in doc/design_review.rst, the crossings of the ranges in
doc/crossings.md, the model in doc/model.md, and each design failure met
on the way has a note in doc/failures/.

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
40 uA from the regulation runs of the CI run of commit 343e435 (its
values are those of the 1fc8a3e run), in uW:

| part | figure | tt | slow | fast |
|---|---|---|---|---|
| plate drivers (nov_gen) | p_drivers_uw | 172.1 | 161.9 | 194.7 |
| core input (pump_core VDD) | p_core_uw | 52.0 | 46.2 | 58.4 |
| clock input, skip-control logic and comparator clock | p_clock_uw | 7.0 | 5.1 | 12.4 |
| comparator | p_comparator_uw | 5.9 | 4.1 | 9.6 |
| divider, from VOUT | p_divider_uw | 5.9 | 4.1 | 9.9 |
| load | p_load_uw | 120.3 | 120.2 | 120.5 |
| supply, all parts | pin_uw | 237.1 | 217.3 | 275.1 |
| efficiency | efficiency_pct | 50.7 % | 55.3 % | 43.8 % |

The core and plates take what reaches VOUT plus p_pump_loss_uw (97.9 /
83.9 / 122.8 uW), most of it the skip-mode loss of a pump whose
open-circuit level is near 4 VDD; the rest is the charge that the pump
nodes' parasitic capacitance and the switches' gates and reverse
conduction take each cycle. The skip-control logic's seven flip-flops,
clocked every cycle, took p_clock_uw from 3.3 / 2.3 / 6.0 uW with the kit-cell
gate of the CI run of commit e9e5917 to the figures above.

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
    make logic           # the skip-control RTL through the stock flow, then its netlist as SPICE (build/logic/skip_ctrl.sp)
    make logic_bench     # the self-checking testbench of the logic around the model, in Icarus
    make model           # the model's block runs, the model and the transistors at 40 uA, one corner
    make test            # the measurement, generator and model code's tests

`make regulation CORNER=slow ILOAD=0` picks another corner or load; every
whole-circuit target runs `make logic` first. `make logic_gates` runs the
logic testbench on the flow's routed netlist. `make model-params` and `make
model-sweeps` run the model bench and the core's cold-start table at every
corner, then the model's load sweep, load steps, cold start-up and EN
toggles into doc/model/ (doc/model.md). `make noise` is the comparator and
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
of single runs in the CI run of commit 1fc8a3e (from each run folder's deck
to its log), with the extracted core and the skip-control logic's 278
transistors in every whole-circuit deck:

| bench | simulated | one run | runs in CI | CPU in all |
|---|---|---|---|---|
| regulation at load | 4 us from the skip-mode .ic, reltol 5e-4 | 186 to 245 s | 7 at the corners, 16 seeds at tt | |
| regulation at no load | 11 us from the settled no-load .ic, reltol 5e-4 | 473 to 588 s | 3 at the corners, 16 seeds at tt | 14 804 s with the above |
| startup | 20 us from 0 V | 1249 to 1372 s | 3 | 3915 s |
| stress | 18 us: start-up, disable, restart | 1175 to 1297 s | 3 | 3669 s |
| idle_power | 11 us from the settled no-load .ic | 618 s | 1 | 618 s |
| core_iv | 1 us, eight cores under their drivers, one clock gate | 374 to 437 s | 3 | 1220 s |
| comparator | 6 us of settling, 15 us of ramps, then 3 us | 61 to 82 s | 3 at the corners, 16 seeds at tt | 1342 s |
| divider, pulse, nov | block benches | 10 to 57 s | 3 each, 16 seeds of divider at tt | 457 s |
| model | block runs, the model, the whole circuit at 40 uA | 477 to 489 s | 3 | 1451 s |
| logic_bench, logic_flow | Icarus; OpenSTA on the routed logic | 4 s, under 1 s | 1 each | |

Before `signoff run`, `make logic` runs the stock flow (about 90 s on
several threads) beside `make test` and `make layout`. The runs of that CI
run add up to 27 479 s of one core (23 259 s in the run of commit 343e435,
whose model runs stopped early), against 12 407 s in the CI run of commit
e9e5917 before the logic, and the whole `.ci/run` took 3787 s (63 minutes)
on 8 cores, against the 30 minutes aimed at (design review D17,
listed in signoff/pending). The logic's kit cells double every
whole-circuit run: a 1 us regulation deck took 28.5 s without the logic and
72.5 s with it (doc/failures/skip_ctrl_simulation_time.md). `make
regulation` is one regulation run at load.

## Files

netlist/ (one subcircuit a file), rtl/ (skip_ctrl.sv), flow/ (the stock
flow's configuration, constraints and run script, and logic_flow.py, which
times the routed result), tb/ (the logic's self-checking testbench and its
runner), model/ (the real-number model and its testbenches), bench/
(ngspice decks; fixture.inc is the whole-circuit bench around the top cell;
stress_save.inc is generated by `make savelist`; bench/model/ holds the
model bench's block decks), purepump/ (measurement code: waveform reading,
mean, ripple, efficiency, start-up time, skip windows, device stress, the
benches' post scripts, the model bench and sweeps), tests/ (pytest; cases/
written by tests/cases/make_cases.py, faults/ planted bugs), layout/ (the
core's layout script, its rule figures and picture), scripts/ (gm/ID and
delay tables made in ngspice, in scripts/tables/; the gate-level Verilog to
SPICE generator; the datasheet's curves), signoff/ (configuration, locked
limits, pending), doc/ (datasheet.md, model.md, design_review.rst,
failures/).
