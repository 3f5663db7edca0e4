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
 CLK ─► clk_buf ─► ICG (lgcp_1) ─► nov_gen ─► P1 P3 (C1, C3)  P2 P4 (C2, C4) ─► pump_core ─► VOUT
 EN  ─► and2 ───────┘ ▲   │ ENQ ─────┘ (P4 = phase 2 and ENQ)                   │ n1 n2 n3 n4
                      │   └─► RC delay ─► CMPCLK                                 │
                      │ PUMP                 │                                   │
 VREF ─────────────► comparator ◄────────────┘◄── VFB ◄── divider (rhigh, cmim) ◄┘
```

| block | file | what it is |
|---|---|---|
| pump_core | netlist/pump_core.sp | NCP-2 stages 1-2, PMOS stage 3 (D1), output PMOS MO with a bootstrapped gate inverter (D2, D3), clamps (D8), well selectors, 1 pF wire loads (D11) |
| nov_gen | netlist/nov_gen.sp | cross-coupled NAND non-overlap, tapered sg13_lv plate drivers, P4 gated by ENQ |
| clock_gate | netlist/clock_gate.sp | clock buffer, kit clock gate sg13g2_lgcp_1 with EN, ENQ latch, RC comparator clock delay |
| comparator | netlist/comparator.sp | StrongARM with a 4/2 um input pair, SR latch, 18 pF VREF decoupling |
| divider | netlist/divider.sp | five equal 300 kOhm rhigh units (ratio 5, 2 uA), matched cmim speed-up pair |
| purepump | netlist/purepump.sp | top cell: VDD VSS CLK EN VREF VOUT |

## Results

Schematic with wire-load estimates; no block is drawn yet. Each figure names
its run; all were made on 2026-12-23 with `signoff sim signoff/purepump.toml
BENCH` (the bench and options given), the netlists of this commit, and the
corners of the locked limits (tt: 1.2 V 27 C; slow: ss, 1.08 V, -40 C, low
cmim; fast: ff, 1.32 V, 125 C, high cmim). `signoff run` in CI makes them
all again; its `spec/table.md` is the record.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| function_tt: settled mean after a cold start | 2.85 to 3.15 V | 3.040 | | | `startup` |
| startup_time: 0 to 2.85 V at 40 uA | at most 20 us | 5.96 | not reached (0.88 V at 20 us) | 2.71 | `startup` |
| vout_mean at 0 / 20u / 40u | 2.85 to 3.15 V | 3.039 / 3.028 / 3.024 | 3.033 / 3.017 / 3.014 | 3.048 / 3.039 / 3.036 | `regulation --samples 0` |
| ripple at 40 uA | at most 150 mV | 73.6 | 51.0 | 92.0 | `regulation --samples 0` |
| efficiency at 40 uA | at least 40 % | 48.1 | 49.6 | 40.9 | `regulation --samples 0` |
| idle_power | at most 40 uW | 25.4 | | | `idle_power` |
| vout_mean_mismatch, 16 seeds, 0 and 40 uA | 2.85 to 3.15 V | MISMATCH_FIGURE | | | `regulation --corner tt` |
| hv_stress at 1.32 V | at most 3.6 V | STRESS_TT | STRESS_SLOW | STRESS_FAST | `stress` |
| mo_reverse_charge (own row, D2 and D3) | at most 10 % | 3.3 | 9.7 | 0.74 | `pulse` |
| efficiency_stretch at 40 uA | at least 55 % | 48.1 | | | `regulation --samples 0` |
| load_50u_stretch | at least 2.85 V | | 3.011 | | `regulation --samples 0` |
| model_agreement | at most 40 mV | not built | | | |
| logic rows (bench, route, slack) | | not built | | | |

What is not met or not built stands in `signoff/pending`, which CI prints.
The design review findings and their figures are in doc/design_review.rst;
each design failure met on the way has a note in doc/failures/.

## What the project needs

- `signoff`, the project's sign-off command, on PATH. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that
  failed is on the pending list, and is not a sign-off.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`
  (`/opt/pdk` here).
- python3 with numpy and pytest (`.ci/run` installs them), and make.

## Commands

    make regulation      # the whole pump at tt and 40 uA: prints vout_mean_v, ripple_mv, pin_uw, efficiency_pct
    make test            # the measurement code's tests

`make regulation CORNER=slow ILOAD=0` picks another corner or load.
`make signoff` runs every row, corner, sample and fault, as CI does;
`.ci/run` installs what it uses, then runs `make test` and `signoff run
signoff/purepump.toml` and prints `signoff/pending`.

## Time budget

One ngspice run a thread. Times of single runs on this machine (8 cores,
several runs side by side, as `signoff run` does), 2026-12-23:

| bench | simulated | one run | runs in CI |
|---|---|---|---|
| regulation at load | 4 us from the skip-mode .ic | BUDGET_REG_LOAD | 7 at the corners, 16 seeds at tt |
| regulation at no load | 20 us | BUDGET_REG_IDLE | 3 at the corners, 16 seeds at tt |
| startup | 20 us from 0 V | BUDGET_STARTUP | 3 |
| stress | 28 us: start-up, disable, restart | BUDGET_STRESS | 3 |
| idle_power | 12 us | BUDGET_IDLE | 1 |
| pulse, nov, comparator, divider | block benches | under 1 min | 3 each, pulse 3 more for the fault |

The whole CI run took CI_TOTAL on 8 cores (limit 25 minutes).

## Files

netlist/ (one subcircuit a file), bench/ (ngspice decks; fixture.inc is the
whole-circuit bench around the top cell; stress_save.inc is generated by
`make savelist`), purepump/ (measurement code: waveform reading, mean,
ripple, efficiency, start-up time, skip windows, device stress, and the
benches' post scripts), tests/ (pytest; cases/ written by
tests/cases/make_cases.py, faults/ planted bugs), scripts/ (gm/ID and delay
tables made in ngspice, in scripts/tables/), signoff/ (configuration, locked
limits, pending), doc/.
