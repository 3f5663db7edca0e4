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
| pump_core | netlist/pump_core.sp | NCP-2 stages 1-2 with the NMOS switches in isolated p-wells on their input-side nodes (D13), PMOS stage 3 (D1) with its gate pulled to a plate, output PMOS MO with a bootstrapped gate inverter (D2, D3), clamps (D8), well selectors, 1 pF wire loads (D11) |
| nov_gen | netlist/nov_gen.sp | cross-coupled NAND non-overlap, tapered sg13_lv plate drivers, P4 gated by ENQ |
| clock_gate | netlist/clock_gate.sp | clock buffer, kit clock gate sg13g2_lgcp_1 with EN, ENQ latch, RC comparator clock delay |
| comparator | netlist/comparator.sp | StrongARM with a 4/2 um input pair, SR latch, 18 pF VREF decoupling |
| divider | netlist/divider.sp | five equal 300 kOhm rhigh units and a trim unit (ratio 4.95, threshold 2.97 V, 2 uA), cmim speed-up pair |
| purepump | netlist/purepump.sp | top cell: VDD VSS CLK EN VREF VOUT |

## Results

Schematic with wire-load estimates; no block is drawn yet. Every figure
below is from one run: `.ci/run` on a clean clone of commit dc5eeb9 on
2026-12-24 (`signoff run signoff/purepump.toml`, SIGNOFF OPEN, 1232 s on
8 cores), read from its spec/table.md and each bench's printed figures.
Corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
low cmim), fast (ff, 1.32 V, 125 C, high cmim).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_tt: settled mean after a cold start at 40 uA | 2.85 to 3.15 V | 3.015 | | | startup |
| startup_time: 0 to 2.85 V at 40 uA | at most 20 us | 5.97 | **not reached** (0.89 V at 20 us) | 2.72 | startup |
| vout_mean at 0 / 20 / 40 uA | 2.85 to 3.15 V | 3.009 / 2.998 / 2.997 | 3.003 / 2.987 / 2.983 | 3.018 / 3.011 / 3.006 | regulation |
| vout_mean_mismatch, 16 seeds at 0 and at 40 uA | 2.85 to 3.15 V | 2.975 to 3.034 (sigma 12.7 mV) | | | regulation |
| ripple at 40 uA | at most 150 mV | 66.4 | 53.3 | 96.7 | regulation |
| efficiency at 40 uA | at least 40 % | 48.4 | 50.3 | 40.9 | regulation |
| idle_power | at most 40 uW | 24.8 | | | idle_power |
| hv_stress at 1.32 V | at most 3.6 V | 3.143 | 3.153 | 3.181 | stress |
| mo_reverse_charge (own row, D2 and D3) | at most 10 % | 3.44 | 9.80 | 0.79 | pulse |
| plate_edge_separation (own row, D5) | at most 0.5 ns | 0.210 | 0.250 | 0.191 | nov |
| efficiency_stretch at 40 uA (stretch) | at least 55 % | 48.4 | | | regulation |
| load_50u_stretch (stretch) | at least 2.85 V | | 2.981 | | regulation |
| model_agreement | at most 40 mV | not built | | | |
| logic_bench, logic_route, logic slack | | not built | | | |

The fault mo_gate_on_n2 (tests/faults/) makes mo_reverse_charge fail, as
the faults check of that run shows. What is not met or not built stands in
`signoff/pending`, which CI prints. The design review findings and their
figures are in doc/design_review.rst; each design failure met on the way
has a note in doc/failures/.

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
`make core_iv CORNER=slow` prints the core's output current with VOUT held
at 0.3 to 3.0 V, the short bench for the core's start-up capability.
`make isolbox` (outside CI, about 10 minutes a corner) adds the kit's
isolbox at each isolated p-well and prints the deep n-wells' forward bias
to the substrate through a cold start and an EN restart at tt, slow and
fast.
`make signoff` runs every row, corner, sample and fault, as CI does;
`.ci/run` installs what it uses, then runs `make test` and `signoff run
signoff/purepump.toml` and prints `signoff/pending`.

## Time budget

One ngspice run a thread, eight side by side, as `signoff run` does. Times
of single runs in the CI run named above (from each run folder's deck to its
log):

| bench | simulated | one run | runs in CI |
|---|---|---|---|
| regulation at load | 4 us from the skip-mode .ic | 60 to 63 s | 7 at the corners, 16 seeds at tt |
| regulation at no load | 16 us | 211 to 223 s | 3 at the corners, 16 seeds at tt |
| startup | 20 us from 0 V | 331 to 393 s | 3 |
| stress | 28 us: start-up, disable, restart | 449 to 488 s | 3 |
| idle_power | 12 us | 158 s | 1 |
| pulse, nov | block benches | 8 s | 3 each, pulse 3 more for the fault |
| core_iv | 2.5 us, eight cores side by side | about 9 min | 3 |

`make regulation` is one regulation run at load (60 s in the CI run above). The whole
CI run took 1232 s (20.5 minutes) on 8 cores, against 25 minutes.

## Files

netlist/ (one subcircuit a file), bench/ (ngspice decks; fixture.inc is the
whole-circuit bench around the top cell; stress_save.inc is generated by
`make savelist`), purepump/ (measurement code: waveform reading, mean,
ripple, efficiency, start-up time, skip windows, device stress, and the
benches' post scripts), tests/ (pytest; cases/ written by
tests/cases/make_cases.py, faults/ planted bugs), scripts/ (gm/ID and delay
tables made in ngspice, in scripts/tables/, and the writer of the isolbox
core for `make isolbox`), signoff/ (configuration, locked
limits, pending), doc/.
