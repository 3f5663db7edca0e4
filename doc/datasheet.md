# purepump datasheet

purepump is a regulated charge pump for IHP SG13G2. It lifts a 1.08 to
1.32 V core rail to 3.0 V at up to 40 uA, from -40 to 125 C, to bias the
gates of high-side switches and to supply 3.3 V analog islands. A
three-stage NCP-2 core on sg13_hv MOS and cap_cmim flying capacitors
(24.6 pF a stage) is clocked at 20 MHz. A StrongARM comparator compares the
divided output with a 0.6 V reference once a cycle, and the skip-control
logic passes a whole clock pulse to the core only when the output is below
its threshold (skip mode). The output is not trimmed.

## Block diagram

```
 CLK ─► clk_buf ─┬─► skip_ctrl ─► GCLK ─► nov_gen ─► P1 P3 (C1, C3)  P2 P4 (C2, C4) ─► pump_core ─► VOUT
 EN  ────────────┼─►  (sync, ICG,  ENQ ─────┘ (P2, P4 held low while ENQ is low)          │
                 │     READY) ─► READY                                                    │
                 │       ▲ PUMP                                                           │
                 └─► RC delay ─► CMPCLK ─► comparator ◄── VFB ◄── divider (rhigh, cmim) ◄─┘
 VREF ──────────────────────────────────────► comparator             ▲
 SEL ─► buf_1 ───────────────────────────────────────────────────────┘ (switch: ratio 4.956 or 5.456)
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core rail of every block |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | 0 to VDD, 20 MHz | pump clock; the testbenches drive it with 1 ns edges through 1 kOhm |
| EN | input | 0 to VDD, asynchronous | enable; low stops the pump and clears READY at once, high starts the pump through a two-flop synchroniser |
| SEL | input | 0 to VDD, static or changed while running | output level: low 3.0 V, high 3.3 V; a kit buf_1 input (a few fF); no synchroniser, since it moves the divider's tap and the comparator's next decision follows. Changed while EN is low, it sets the level that the next start aims at |
| VREF | input | 0.6 V | reference, from 10 kOhm in the testbenches; decoupled on chip by 18.2 pF |
| VOUT | output | 3.0 V or 3.3 V | regulated output for a 200 pF load and up to 40 uA |
| READY | output | 0 to VDD | high after two decisions in a row that VOUT is above its threshold; low after four in a row below it, or at once when EN is low |

## Operation

Each cycle the comparator is clocked about 9 ns after CLK falls (11 ns at
slow, 7 ns at fast) and decides whether the divided output is below VREF.
The skip-control logic's clock gate takes that decision while CLK is low
and passes the next high phase of CLK to the non-overlap generator, so the
core receives only whole pulses. One pulse lifts a 200 pF output by about
40 mV at slow, 60 mV at typical and 90 mV at fast. At no load the pump idles
for about 5 us between pulses; at 40 uA it pulses every few cycles.

When EN rises the first gated pulse comes on the third rising edge of CLK.
ENQ holds the second-phase plates low until that pulse, so a disabled pump
leaves no bootstrap charge on its last stage. When EN falls the clock gate
passes no further pulse (one already begun runs to the fall of CLK), ENQ
clears and holds the second-phase plates low, and VOUT decays through the
load towards VDD less a clamp diode's drop of about 0.8 V.

Hold EN low for at least two CLK cycles after VDD is up. READY then starts
low. If EN is high at power-up, READY settles within four decisions (about
200 ns), since a run of decisions below threshold clears it.

## Electrical characteristics

Each figure is the least / typical / greatest over the three corners of
the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, low cmim) and
fast (ff, 1.32 V, 125 C, high cmim), with the corner in parentheses. The
source column says what was simulated: *extracted* is the whole circuit with
the pump core extracted from its layout (capacitance only) and every other
block, the skip-control logic included, as its schematic or netlist;
*schematic* is a block bench on schematics; *model* is the real-number
model. Every figure of the tables is from `.ci/run` on a clean clone of
commit e4dd12a on 2026-12-25 (`signoff run`). The curves below name their
own runs.

### 3.0 V (SEL low)

| parameter | condition | min | typ (tt) | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| supply VDD | | 1.08 | 1.2 | 1.32 | V | | |
| temperature | | -40 | 27 | 125 | C | | |
| mean output | no load | 2.992 (slow) | 3.003 | 3.015 (fast) | V | 2.85 to 3.15 | extracted |
| mean output | 20 uA | 2.988 (slow) | 2.999 | 3.011 (fast) | V | 2.85 to 3.15 | extracted |
| mean output | 40 uA | 2.984 (slow) | 2.995 | 3.007 (fast) | V | 2.85 to 3.15 | extracted |
| mean output, 16 mismatch seeds | tt, no load | 2.992 | | 3.020 | V | 2.85 to 3.15 | extracted |
| mean output, 16 mismatch seeds | tt, 40 uA | 2.980 | | 3.012 | V | 2.85 to 3.15 | extracted |
| mean output | 50 uA, slow | | | 2.982 | V | at least 2.85 (stretch) | extracted |
| ripple, peak to peak | 40 uA, 200 pF | 49.8 (slow) | 70.7 | 92.4 (fast) | mV | at most 150 | extracted |
| start-up time to 2.85 V | from 0 V, 40 uA, 200 pF | 2.11 (fast) | 2.81 | 4.32 (slow) | us | at most 20 | extracted |
| settled output after start-up | 40 uA | 3.016 (fast) | 3.017 | 3.023 (slow) | V | 2.85 to 3.15 | extracted |
| efficiency | 40 uA | 43.6 (fast) | 51.5 | 55.2 (slow) | % | at least 40 (55 at tt, stretch) | extracted |
| input power | no load, 1.2 V, 27 C | | 26.0 | | uW | at most 40 | extracted |
| largest sg13_hv terminal voltage | VDD 1.32 V, start-up at SEL low, level step, disable, restart at SEL high | 3.254 (fast) | 3.270 | 3.283 (slow) | V | at most 3.6 | extracted |
| the same, SEL-low part of that run | VDD 1.32 V | 3.167 (fast) | 3.190 | 3.212 (slow) | V | at most 3.6 | extracted |
| PMOS junction forward bias | VDD 1.32 V, start and restart | 0.918 (fast) | 1.004 | 1.034 (slow) | V | at most 0.5 (own row, unmet) | extracted |
| lowest n region in the substrate | VDD 1.32 V | -0.223 (fast) | -0.172 | -0.156 (slow) | V | at least -0.5 (own row) | extracted |
| core output current | output held 0.3 to 2.85 V | 140.0 (slow) | 230.9 | 312.8 (fast) | uA | at least 69 (own row) | schematic drivers, extracted core |
| comparator offset | no mismatch | -0.24 (fast) | 0.08 | 0.16 (slow) | mV | within 6 (own row) | schematic |
| comparator offset sigma | 16 seeds, tt | | 1.69 | | mV | at most 2.15 (own row) | schematic |
| divider ratio error against 4.956 | no mismatch | -0.033 (fast) | -0.028 | -0.024 (slow) | % | within 0.3 (own row) | schematic |
| divider ratio sigma | 16 seeds, tt | | 0.192 | | % | at most 0.22 (own row) | schematic |
| READY set | after VOUT crosses its threshold | | 2 | | decisions (CLK cycles) | | model and RTL |
| READY cleared | VOUT below threshold | | 4 | | decisions (CLK cycles) | | model and RTL |
| first gated pulse after EN rises | | | 3rd | | rising edge of CLK | | RTL |
| model mean output against transistors | 40 uA | 0.41 (tt) | 0.41 | 3.74 (slow) | mV | at most 40 | model |
| logic slack, setup / hold | slow library corner, 5 % derate | | 4.007 / 0.229 | | ns | at least 0 | stock flow, routed |
| logic slack, setup / hold | fast library corner, 5 % derate | | 4.470 / 0.069 | | ns | at least 0 | stock flow, routed |

### 3.3 V (SEL high)

| parameter | condition | min | typ (tt) | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| mean output | no load | 3.288 (slow) | 3.299 | 3.312 (fast) | V | 3.15 to 3.45 (own row) | extracted |
| mean output | 40 uA | 3.280 (slow) | 3.290 | 3.303 (fast) | V | 3.15 to 3.45 (own row) | extracted |
| mean output, 16 mismatch seeds | tt, 40 uA | 3.274 | | 3.309 | V | 3.15 to 3.45 | extracted, make mismatch-sel1 at commit 317a462: 15 seeds, seed 15 stopped by the simulator (doc/mismatch_sel1.csv) |
| ripple, peak to peak | 40 uA, 200 pF | 39.5 (slow) | 58.4 | 82.7 (fast) | mV | at most 150 (own row) | extracted |
| efficiency | 40 uA | 46.9 (fast) | 54.2 | 57.8 (slow) | % | at least 40 (own row) | extracted |
| start-up time to 3.15 V | from 0 V, 40 uA, 200 pF | 2.37 (fast) | 3.16 | 4.82 (slow) | us | at most 20 (own row) | extracted |
| settled output after start-up | 40 uA | 3.308 (slow) | 3.308 | 3.310 (fast) | V | 3.15 to 3.45 (own row) | extracted |
| SEL rising to VOUT above 3.15 V | regulating at 3.0 V, 40 uA | 0.118 (fast) | 0.221 | 0.365 (slow) | us | at most 2 (own row) | extracted |
| SEL falling to VOUT below 3.15 V | regulating at 3.3 V, 40 uA | 1.69 (fast) | 2.56 | 3.26 (slow) | us | at most 8 (own row) | extracted |
| SEL falling to VOUT below 3.15 V | no load | 10.1 (fast) | 12.1 | 19.0 (slow) | us | | model (make model-sweeps) |
| largest VOUT after SEL rises | 40 uA | 3.281 (slow) | 3.303 | 3.332 (fast) | V | at most 3.45 (own row) | extracted |
| READY low after SEL rises | 40 uA | 0.10 (fast) | 0.25 | 0.65 (slow) | us | 0.05 to 3.3 (own row) | extracted |
| largest sg13_hv terminal voltage, SEL-high part | VDD 1.32 V, level step, disable, restart | 3.254 (fast) | 3.270 | 3.283 (slow) | V | at most 3.6 | extracted |
| divider ratio error against 5.456 | no mismatch | -0.047 (fast) | -0.034 | -0.028 (slow) | % | within 0.3 (own row) | schematic |
| divider ratio sigma | 16 seeds, tt | | 0.180 | | % | at most 0.22 (own row) | schematic |
| divider tap 100 ns after SEL rises | VOUT held at 3.0 V, per cent of the 53 mV step | 4.59 (slow) | 5.04 | 5.91 (fast) | % | at most 10 (own row) | schematic |
| model mean output against transistors | 40 uA | 2.92 (tt) | 2.92 | 4.04 (slow) | mV | at most 40 (own row) | model |

SEL may change while the pump runs or while EN is low; it needs no
synchroniser. Going up, the switched capacitor steps the divider's tap
down at once and the pump climbs at its full rate; going down, the tap can
rise only with the divider's time constant (6.0 / 8.1 / 3.9 us at tt /
slow / fast, model bench), and the output falls at the load's rate, so at
no load it takes 10 to 19 us to leave the 3.3 V window.

Supply power at 40 uA by block, from the regulation runs of the same run
(uW, tt / slow / fast), at 3.0 V: plate drivers 166.1 / 158.9 / 191.9, core
input 50.2 / 45.5 / 57.4, clock input, skip-control logic, comparator clock
and SEL buffer 6.7 / 4.8 / 12.1, comparator 9.8 / 6.9 / 14.7, divider (from
VOUT) 5.8 / 4.0 / 9.9, against 119.8 / 119.4 / 120.3 delivered to the load;
at 3.3 V: 174.9 / 169.2 / 196.4, 51.4 / 45.6 / 57.9, 6.8 / 5.1 / 12.2, 9.9 /
7.0 / 14.9, 7.2 / 4.9 / 12.2, against 131.6 / 131.2 / 132.1.

## Typical curves

Output and efficiency against load at the three corners: lines from the
model (`make model-sweeps` at commit 3a79ac3, with the parameters of the
model runs of commits aa11f16 and 3a79ac3), points from the transistors of
the CI run of commit 5e7cca6, before the level select, the wider divider
units and the 20/2 um comparator pair (this curve, start-up and ripple
were not redrawn from the run of commit e4dd12a; its figures are in the
tables above). `make datasheet-plots RUN=...` draws these curves
again from a sign-off run's folder and the model's load tables and traces
(`make model-sweeps` first).

![output and efficiency against load](datasheet/load.png)

Cold start-up from a discharged 200 pF output at 40 uA: solid lines from
the transistors of the CI run of commit 5e7cca6 (startup bench), dotted lines from the
model's sweeps at commit 3a79ac3.

![cold start-up](datasheet/startup.png)

Skip-mode output at 40 uA, the last 1.5 us of the regulation runs of the
CI run of commit 5e7cca6.

![skip-mode ripple](datasheet/ripple.png)

Mean output and efficiency against load at both levels, from the model
(`make model-sweeps` at commit ea0c33a, parameters from the model runs of
commits 38290f0 and 5d1ca77; `make model-plots` draws it). The
transistors' points at 40 uA, from the CI run of commit e4dd12a: 2.995 /
2.984 / 3.007 V and 51.5 / 55.2 / 43.6 % at 3.0 V, 3.290 / 3.280 / 3.303 V
and 54.2 / 57.8 / 46.9 % at 3.3 V (tt / slow / fast).

![output and efficiency against load at both levels](datasheet/load_levels.png)

The level change, 3.0 V to 3.3 V and back, at no load and at 40 uA, from
the model (the same sweeps). At 40 uA the transistors' level_change bench
gives 0.12 to 0.37 us up to 3.15 V and 1.69 to 3.26 us down to it (CI run
of commit e4dd12a).

![level change](datasheet/level.png)

The drawn pump core (layout/pump_core.py), 112 952 um2.

![pump core layout](pump_core_layout.png)

## Noise

ngspice has no periodic noise analysis, so the comparator's decision noise
is an estimate from .noise (`make noise`, bench/noise.sp). The comparator is
frozen in its integration phase: CLK high, the input pair's drains held
0.2 V below VDD and the latch outputs at VDD through 1 H inductors, which
set the operating point and are open at the frequencies that matter. The
input-referred density is integrated up to 1 / (2 t_int), where t_int is the
time from CLK to the first 20 mV drop of a latch output in a clocked copy.
The divider's tap is checked in the same run: its density at 1 kHz is 1.14
to 1.19 times the 4kTR of the tap's Thevenin resistance, so the rhigh
models make their thermal noise (and a little more). Figures from
`signoff sim signoff/purepump.toml noise --corner C` at commit fb6a940:

| figure | tt | slow | fast |
|---|---|---|---|
| integration time t_int (ns) | 0.275 | 0.365 | 0.248 |
| comparator white density, input-referred (nV/rtHz) | 4.99 | 4.54 | 6.27 |
| comparator noise, rms at the tap (uV) | 202 | 158 | 262 |
| comparator noise, rms referred to VOUT (mV) | 1.00 | 0.78 | 1.30 |
| divider tap Thevenin resistance (kOhm) | 249 | 363 | 149 |
| divider tap density at 1 kHz (nV/rtHz) | 74.5 | 78.2 | 68.1 |
| divider tap noise, rms (uV) | 15.1 | 14.1 | 16.6 |

Against the regulation window of 3.0 V +/- 150 mV, five times the largest
comparator noise at VOUT is 6.5 mV, beside the 50 mV that the comparator's
offset takes in the same budget (design review D7).

## Model

model/purepump.sv is a real-number SystemVerilog model of the whole pump
around the skip-control RTL, with parameters from block runs at each corner
(Real-number model, section Parameters and where they come from). Its mean
output at 40 uA agrees with the transistors' within 1.11 to 2.89 mV (at
most 40, model_agreement; CI run of commit 5e7cca6), and its cold start to
2.85 V comes up to 10 % before the transistors' startup bench of that CI
run (at tt and fast; the same to 0.01 us at slow). The model's records at 40 uA
on 200 pF, from the same model runs (load step 0 to 40 uA at 20 us and back
at 60 us; EN low for 10 us; the Real-number model, section Sweeps, has
their definitions, the load sweep and the 2 us EN record):

<!-- model_sweeps datasheet -->
| figure | condition | unit | tt | slow | fast |
|---|---|---|---|---|---|
| cold start to 2.85 V | from 0 V, 40 uA, 200 pF | us | 2.59 | 4.22 | 1.90 |
| undershoot | load 0 to 40 uA | mV | 50.7 | 36.8 | 60.3 |
| overshoot | load 40 to 0 uA | mV | 46.9 | 36.6 | 58.8 |
| recovery into the settled span | load 0 to 40 uA | us | 0.00 | 1.15 | 0.00 |
| EN high to 2.85 V | after 10 us low, 40 uA | us | 1.96 | 2.74 | 1.63 |
| EN high to READY | after 10 us low, 40 uA | us | 2.27 | 3.12 | 1.82 |
| SEL rising to 3.15 V | from 3.0 V, 40 uA | us | 0.21 | 0.36 | 0.16 |
| SEL falling to below 3.15 V | from 3.3 V, 40 uA | us | 3.06 | 3.82 | 1.94 |
| SEL falling to below 3.15 V | from 3.3 V, no load | us | 12.1 | 19.0 | 10.1 |

From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters of `make model-params`) at commit ea0c33a; each corner's row in doc/model/ holds its command.
<!-- /model_sweeps datasheet -->

The undershoot and overshoot are the skip-mode ripple at the new load: the
comparator decides every cycle, 40 uA takes the output down by only 10 mV
a cycle, and the output stays within, or within a millivolt or two of,
the span that it keeps at the new load: the recovery row counts the time
until the skip peaks fall inside that span with 1 mV of margin, 0 at tt
and fast, and 1.15 us at slow, where the first peaks after the step stand
1.3 mV above the settled span.

## Limits of these figures

- The whole-circuit testbenches put 1 TOhm from the core's eight floating
  gate and well nets to ground so that the operating point converges, and
  the stress bench 1 TOhm from every node as well; no shunt loads the
  divider, so the printed means are the circuit's own
  (doc/failures/bench_node_shunts.md).
- The PMOS junctions of the pump core are forward-biased by 0.92 to 1.03 V
  on the first plate edges after a start or a restart and while EN is low
  (own row nwell_junction, unmet, listed in signoff/pending).
- The skip-control logic is the stock flow's routed netlist, simulated
  without its wiring parasitics: as kit cells where a row judges supply
  power, and on the kit's Verilog cell models in Icarus elsewhere, where
  its own supply current (3 to 4 uW) is not counted
  (doc/logic_cosimulation.md); its timing with parasitics is in the
  logic_flow figures.
