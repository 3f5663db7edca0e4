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
(capacitance only) and every other block as its schematic. Every figure
below is from one run: `.ci/run` on a clean clone of commit e9e5917 on
2026-12-24 (`signoff run` of signoff/purepump.toml and
signoff/pump_core.toml, SIGNOFF OPEN for purepump with only pending rows
open and its faults check passed, SIGNOFF PASS for pump_core, 1904 s on 8
cores), read from its spec/table.md and each bench's printed figures.
Corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
low cmim), fast (ff, 1.32 V, 125 C, high cmim).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_tt, function: settled mean after a cold start at 40 uA | 2.85 to 3.15 V | 3.017 | 3.018 | 3.015 | startup |
| startup_time: 0 to 2.85 V at 40 uA | at most 20 us | 2.77 | 4.31 | 2.07 | startup |
| vout_mean at 0 / 20 / 40 uA | 2.85 to 3.15 V | 3.011 / 3.009 / 3.007 | 3.008 / 3.007 / 3.004 | 3.017 / 3.014 / 3.011 | regulation |
| vout_mean_mismatch, 16 seeds at 0 and at 40 uA | 2.85 to 3.15 V | 3.000 to 3.019 at 0 uA, 2.997 to 3.014 at 40 uA | | | regulation |
| ripple at 40 uA | at most 150 mV | 68.3 | 48.7 | 93.0 | regulation |
| efficiency at 40 uA | at least 40 % | 51.5 | 56.0 | 44.8 | regulation |
| idle_power | at most 40 uW | 21.9 | | | idle_power |
| hv_stress at 1.32 V | at most 3.6 V | 3.173 | 3.188 | 3.156 | stress |
| substrate_junction at 1.32 V (own row, D8) | at least -0.5 V | -0.195 | -0.168 | -0.235 | stress |
| nwell_junction at 1.32 V (own row, D8) | at most 0.5 V | **1.005** | **1.051** | **0.916** | stress |
| core_current (own row, D13) | at least 69 uA | 230.7 | 140.2 | 312.7 | core_iv |
| mo_reverse_charge (own row, D2, D3; both configurations) | at most 10 % | 1.05 | 2.44 | 0.43 | pulse |
| plate_edge_separation (own row, D5) | at most 0.5 ns | 0.206 | 0.244 | 0.188 | nov |
| comparator_offset (own row, D7) | within 6 mV | -0.49 | -0.04 | -1.94 | comparator |
| comparator_offset_sigma, 16 seeds (own row, D7) | at most 2.15 mV | 2.02 | | | comparator |
| divider_ratio (own row, D7) | within 0.3 % | -0.032 | -0.027 | -0.042 | divider |
| divider_ratio_sigma, 16 seeds (own row, D7) | at most 0.22 % | 0.209 | | | divider |
| efficiency_stretch at 40 uA (stretch) | at least 55 % | **51.5** | | | regulation |
| load_50u_stretch (stretch) | at least 2.85 V | | 3.001 | | regulation |
| pump_core drc, lvs, pex, faults | no marker, match | pass (SIGNOFF PASS) | | | signoff/pump_core.toml |
| model_agreement, logic_bench, logic_reset, logic_route, logic slack | | not built | | | |

Figures in bold are unmet. At no load each run starts from a snapshot of
the settled skip-mode state and measures its first whole skip period
(doc/failures/no_load_window_not_settled.md); the figures of earlier runs
at no load were those of a transient. What is not met or not built stands
in `signoff/pending`, which CI prints. The design review findings and
their figures are in doc/design_review.rst, the crossings of the ranges in
doc/crossings.md, and each design failure met on the way has a note in
doc/failures/.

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
40 uA from the CI run named under Results, in uW:

| part | figure | tt | slow | fast |
|---|---|---|---|---|
| plate drivers (nov_gen) | p_drivers_uw | 172.1 | 161.8 | 194.7 |
| core input (pump_core VDD) | p_core_uw | 52.0 | 46.2 | 58.4 |
| clock gate and comparator clock | p_clock_uw | 3.3 | 2.3 | 6.0 |
| comparator | p_comparator_uw | 6.0 | 4.1 | 9.7 |
| divider, from VOUT | p_divider_uw | 5.9 | 4.1 | 9.9 |
| load | p_load_uw | 120.3 | 120.1 | 120.5 |
| supply, all parts | pin_uw | 233.3 | 214.4 | 268.8 |
| efficiency | efficiency_pct | 51.5 % | 56.0 % | 44.8 % |

The core and plates take what reaches VOUT plus p_pump_loss_uw (97.8 /
83.8 / 122.8 uW), most of it the skip-mode loss of a pump whose
open-circuit level is near 4 VDD; the rest is the charge that the pump
nodes' parasitic capacitance and the switches' gates and reverse
conduction take each cycle. At fast the CI run of commit dc5eeb9 gave
40.9 % on the schematic; the clock gate's cut from 23.8 to 6.0 uW
(doc/failures/clock_gate_delay_power.md) raised it to 43.3 % in a single
`signoff sim` run on the schematic, and the new core and its drawn wiring
give the rest. The comparator's 20/1 um input pair (design review D7) costs
1.8 uW at tt against the 12/1 um pair of the CI run of commit f119c69,
where tt gave 53.5 %; long runs at 40 uA (16 us, 2026-12-24) give
51.8 / 56.2 / 44.5 % over fifteen microseconds, so the 4 us window is
within half a point of the settled figure.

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
of single runs in the CI run named under Results (from each run folder's
deck to its log), with the extracted core:

| bench | simulated | one run | runs in CI |
|---|---|---|---|
| regulation at load | 4 us from the skip-mode .ic | 81 to 111 s | 7 at the corners, 16 seeds at tt |
| regulation at no load | 12 us from the settled no-load .ic (11 us since) | 222 to 268 s | 3 at the corners, 16 seeds at tt |
| startup | 20 us from 0 V | 392 to 429 s | 3 |
| stress | 18 us: start-up, disable, restart | 408 to 438 s | 3 |
| idle_power | 12 us from the settled no-load .ic (11 us since) | 224 s | 1 |
| core_iv | 1 us, eight cores under their drivers | 395 to 415 s | 3 |
| comparator | 6 us of settling, 15 us of ramps, then 3 us | 51 to 65 s | 3 at the corners, 16 seeds at tt, 3 for the fault |
| divider | block bench | 10 to 12 s | 3 at the corners, 16 seeds at tt |
| pulse, nov | block benches | 8 to 18 s | 3 each, pulse 3 more in pump_core's configuration |

`make regulation` is one regulation run at load. The runs of that CI run
add up to 12 407 s of one core, and the whole run took 1904 s on 8 cores;
its three core_iv runs started last and ran alone for six minutes. After
it, no-load runs end at 11 us and core_current comes first among the own
rows: `.ci/run` on a clean clone of commit c234441 took
1644 s (27.4 minutes) on 8 cores, within the 30 minutes aimed at.
Its figures are those above, except fast at no load, where 11 us holds
one skip period in place of two: 3.0171 V and 81.4 mV against 3.0173 V and
81.6 mV.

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
