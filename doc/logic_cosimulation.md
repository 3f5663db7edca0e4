# Skip-control logic in the whole-circuit runs

The skip-control logic (rtl/skip_ctrl.sv) reaches the whole-circuit decks
as the stock flow's routed netlist, build/flow/skip_ctrl.v, in one of two
forms, which the deck picks with the parameter `logic_kit` through `.if` in
netlist/clock_gate.sp:

| `logic_kit` | form | made by `make logic` |
|---|---|---|
| 1 | kit cells on transistors: subcircuit `skip_ctrl`, 278 MOS | build/logic/skip_ctrl.sp (scripts/verilog_to_spice.py) |
| 0 | the same netlist on the kit's Verilog cell models in Icarus, inside ngspice through d_cosim: subcircuit `skip_ctrl_cosim` (netlist/skip_ctrl_cosim.sp) | build/logic/skip_ctrl_cosim.v (scripts/cosim_top.py) compiled by Icarus into build/logic/skip_ctrl_cosim |

The co-simulated cells draw no supply current, so the kit cells stay
wherever a row judges supply power. Each deck sets the parameter:

| deck | logic | why |
|---|---|---|
| regulation at 40 uA (efficiency, ripple, mean, its corners and 16 mismatch seeds) | kit cells | efficiency row; the deck sets `logic_kit={abs(iload - 40u) < 1u}` since signoff gives it the load |
| idle_power | kit cells | supply power row |
| regulation at 0, 20 and 50 uA | co-simulated | means only |
| startup, stress | co-simulated | output voltage, start-up time, device stress |
| level_change (SEL up and back down at 40 uA) | co-simulated from the skip-mode state | output voltage and READY, no supply power |
| core_iv | co-simulated | core output current |
| model bench, whole-circuit deck (bench/model/circuit.sp) | co-simulated | the transistors' mean for model_agreement; its efficiency_transistor_pct now leaves out the logic's power |
| nov, isolbox, model bench block decks | kit cells | unchanged |

clock_gate is included by each deck, not listed as a cell in
signoff/purepump.toml: signoff writes a listed cell's subcircuit again
with its dot cards first, which would undo the `.if`.

## Boundaries

Every net between the co-simulation and an analog block passes a kit cell
on transistors, so the analog blocks see real edges and drive real loads.

| net | direction | kit cell | bridge |
|---|---|---|---|
| CLK (clk_b, the clock buffer's output) | into the logic | inv_8 as load: 22.5 fF against the routed netlist's 21.6 fF of clock pins (Liberty) | adc_bridge `logic_in` |
| EN | into the logic | buf_16 as load: 17.0 fF against 18.1 fF of RESET_B and D pins | adc_bridge |
| PUMP | into the logic | the four cell inputs it drives in the routed netlist: and2_1 A twice, inv_2 A, o21ai_1 A1, their other inputs at their skip-state levels | adc_bridge |
| GCLK | out of the logic | clock_gate's buf_2 (xgclk_buf), as with the kit cells | dac_bridge `logic_out` |
| ENQ | out of the logic | buf_1 into nov_gen | dac_bridge `logic_out` |
| READY | out of the logic | buf_1 as the port's driver | dac_bridge `logic_out` |

The bridges' levels are `{vdd}`; the input thresholds are 0.49 and 0.51
VDD (equal thresholds left every output at 0). Between them the input
bridge gives an unknown, and a kit flip-flop whose clock passes through an
unknown with D unlike Q turns unknown, on a falling edge too; so the top
passes each input on at its last known level. The input bridge and
d_cosim together delay GCLK by the integrated clock gate's (sg13g2_lgcp_1)
CLK-to-GCLK delay in the kit's Liberty, for the clock buffer's edge into
6.4 fF, less half the output bridge's edge, so that GCLK crosses VDD/2
where the kit cell's would; the edge is the Liberty transition (20-80 %)
over 0.6. The library is picked by VDD (typ 1.20 V 25 C, slow 1.08 V 125 C,
fast 1.32 V -40 C: the voltage of the corner, not its temperature):

| corner | Liberty delay rise / fall (ps) | edge rise / fall (ps) | d_cosim delay (ps) | input bridge rise / fall (ps) |
|---|---|---|---|---|
| tt | 129.8 / 112.6 | 69 / 55 | 84 | 11 / 1 |
| slow | 207.2 / 180.6 | 108 / 88 | 135 | 18 / 1 |
| fast | 82.4 / 71.7 | 46 / 38 | 51 | 8 / 1 |

The Verilog cells have no delay, so ENQ and READY leave with the same
delay as GCLK, and their buf_1 add their own. The delay sits in d_cosim's
output delay: with 1 ps there, ngspice stepped back behind Icarus's time
("time reversal").

The integrated clock gate is co-simulated with the rest of the netlist.
Kept on transistors with its GATE from the co-simulation, it would have
to be cut out of the routed netlist, and GCLK would need a bridge back
into the co-simulation for ENQ's flip-flop; its only analog effect, its
delay and edge, is in the bridges.

## State at t = 0

The kit-cell decks set the skip-mode state with `.ic` on each flip-flop's
slave latch (bench/skip_registers.inc, which a co-simulating deck leaves
out, since ngspice stops on an `.ic` at a missing node), and the reset
state with EN low for the first 2 ns. In Icarus an input held from t = 0
raises no event, so no edge sets a register, and the kit's flip-flops hold
their state in a UDP (ihp_dff_r), which an assignment to Q does not reach.
The top (build/logic/skip_ctrl_cosim.v, generated from the routed netlist
and bench/skip_registers.inc) therefore:

- holds the netlist's inputs at its own values for the first 4 ps and
  its outputs at the state's values;
- with `+skip` in sim_args (`logic_skip=1`), forces each register's D
  net to its state and its reset net high, and gives every register one
  rising clock edge (CLK through its input hold, GCLK by force), then
  releases the nets: the UDPs take the state through their own table;
- without it (`logic_skip=0`, start-up, stress, core_iv), holds EN low, so
  the registers clear as with EN low in the kit-cell decks;
- stops with `$fatal` if a register does not hold its state, and does not
  compile if a register of the state is missing from the netlist; the
  generator fails on a register without a state or a state without a
  register.

d_cosim holds its outputs at 0 in the operating point. ENQ and READY are
high in the skip state, so with `+skip` they leave the co-simulation
inverted, and the output bridge's inputs invert them back (`~`, chosen by
`logic_skip`): the operating point has ENQ and READY high, as the `.ic` of
bench/skip_state.inc has them. (A bridge with its levels swapped instead
ramped READY past 30 kV once READY fell: the dac_bridge ramps towards its
high level from below only.) `make logic` compiles the image with
`-s skip_ctrl_cosim`: with the kit's unused cell modules as roots, ivlng
took the ports of another one.

## Kit cells against co-simulation

The same regulation and start-up decks, from the same `.ic`, with the
logic forced by a parameter of a scratch configuration (below). Figures
as the benches' post scripts print them.

| run | logic | vout_mean_v | ripple_mv | other figures | deck to log | time points |
|---|---|---|---|---|---|---|
| regulation, tt, 0 uA | kit cells | 3.0112 | 57.345 | p_clock_uw 6.356, pin_uw 25.125 | 474 s | 63 407 |
| | co-simulated | 3.0112 | 57.345 | p_clock_uw 3.714, pin_uw 22.456 | 208 s | 66 829 |
| regulation, tt, 40 uA | kit cells | 3.0069 | 68.283 | efficiency_pct 50.733, p_clock_uw 7.037 | 180 s | 24 503 |
| | co-simulated | 3.0069 | 68.294 | efficiency_pct 51.412, p_clock_uw 3.919 | 83 s | 25 632 |
| startup, slow, 40 uA | kit cells | | | t_start_us 4.3234, vout_settled_v 3.0178 | 1291 s | 146 988 |
| | co-simulated | | | t_start_us 4.3259, vout_settled_v 3.0179 | 557 s | 153 727 |
| regulation, fast, 40 uA | kit cells | 3.0113 | 92.980 | efficiency_pct 43.788, p_clock_uw 12.395 | 203 s | 24 462 |
| | co-simulated | 3.0113 | 92.983 | efficiency_pct 44.498, p_clock_uw 7.951 | 92 s | 25 697 |

The means agree to 0.1 mV or better (within 1 mV), the ripple to
0.011 mV (within 2 mV), the start-up time to 0.06 % (within 2 %). The
co-simulated runs miss the logic's own supply power, 2.6 uW at no load and
3.1 uW at 40 uA at tt, 4.4 uW at fast, in p_clock_uw, and with it 0.68
and 0.71 points of efficiency: why the efficiency and idle_power rows keep
the kit cells. With an XSPICE device in the circuit ngspice lowers trtol
from 7 to 1; the co-simulating decks set it back (`set xtrtol=7`): the
same no-load run at trtol 1 took 308 s and 85 644 time points for
3.0112 V and 57.346 mV.

Runs: `signoff sim` of the scratch configuration below, co-simulated at
commit 3243827, kit cells at 518e004 (tt at 0 uA, start-up at slow),
5ab5215 (tt at 40 uA) and 9b6514f (fast); the kit-cell branch of the
decks is the same at all four, and `set xtrtol` acts on XSPICE devices
alone:

| run | command |
|---|---|
| regulation, 0 uA, kit cells | `signoff sim build/cmp/cmp.toml regulation_cmp --corner tt --at iload=0 --at logic_force=1 --samples 0` |
| regulation, 0 uA, co-simulated | `signoff sim build/cmp/cmp.toml regulation_cmp --corner tt --at iload=0 --samples 0` |
| regulation, 40 uA, kit cells | `signoff sim build/cmp/cmp.toml regulation_cmp --corner tt --at iload=40u --samples 0` (fast: `signoff sim signoff/purepump.toml regulation --corner fast --at iload=40u --samples 0`) |
| regulation, 40 uA, co-simulated | `signoff sim build/cmp/cmp.toml regulation_cmp --corner tt --at iload=40u --at logic_force=0 --samples 0` (and `--corner fast`) |
| startup, kit cells | `signoff sim build/cmp/cmp.toml startup_cmp --corner slow --at logic_force=1 --samples 0` |
| startup, co-simulated | `signoff sim build/cmp/cmp.toml startup_cmp --corner slow --samples 0` |

ENQ, P2 and P4 stay at VDD over the first 200 ns of the no-load runs, in
both (largest difference between the two 0.0 mV; no gated pulse comes
before the first skip burst, 2.5 us in). Had ENQ's register started in
reset, ENQ would fall within the first nanosecond and hold P2 and P4 low.

The other decks, once at tt unless named, against the figures of the user guide's CI
run of commit 1fc8a3e (kit cells), with `signoff sim signoff/purepump.toml
BENCH --corner tt --samples 0`:

| bench | logic | figure here | CI run, kit cells | deck to log | commit |
|---|---|---|---|---|---|
| stress (1.32 V) | co-simulated | hv_max_v 3.1738, nplus_min_v -0.1957, pplus_forward_max_v 1.0047 | 3.174, -0.196, 1.004 | 520 s | 3243827 |
| core_iv | co-simulated | iout_min_ua 230.91 | 230.9 | 299 s | 3243827 |
| regulation, 20 uA (`--at iload=20u`) | co-simulated | vout_mean_v 3.0093 | 3.009 | 94 s | 3243827 |
| regulation, 0 uA, slow / fast (`--corner slow`, `fast`) | co-simulated | vout_mean_v 3.0074 / 3.0171 | 3.008 / 3.017 | 211 / 226 s | 3243827 |
| regulation, 50 uA, slow | co-simulated | vout_mean_v 3.0008 (load_50u_stretch) | 3.001 | 85 s | 3243827 |
| model | co-simulated whole circuit | vout_error_mv 0.999, vout_transistor_v 3.0069 | 1.00 | 93 s (circuit deck) | 3243827 |
| idle_power | kit cells | pin_uw 25.198 | 25.2 | | 1b5004d |
| nov | kit cells | sep_21_ns 0.2064 | 0.206 | | 9b6514f |

The scratch configuration, build/cmp/cmp.toml, is written by hand under
build/ and not committed. It includes signoff/purepump.toml and adds
copies of the regulation and startup decks under build/cmp/, whose
includes point back into the project: regulation_cmp saves v(xdut.enq),
v(xdut.p2) and v(xdut.p4) as well, and both copies take `logic_kit` from
a parameter `logic_force` (-1 keeps the deck's choice),
since signoff refuses `--at logic_kit`: the decks use that parameter only
in `.if`, without braces. The figures and times are those of each run
folder (spec/BENCH/POINT/run.sp to run.log), several runs side by side
on the shared 8-core machine.
