# Skip-control logic doubles the whole-circuit run time

## What failed

With the synthesised skip-control logic in clock_gate, every whole-circuit
run takes about twice as long. Single `signoff sim` runs at tt, timed from
the run folder's deck to its log, two runs side by side on the shared
machine, before (commit b900a2c) and after (commit fbb7161, the Yosys
netlist of the RTL):

| run | before | after | figures before | figures after |
|---|---|---|---|---|
| `regulation --corner tt --at iload=40u` | 102 s | 241 s | 3.0069 V, 68.27 mV, 51.55 % | 3.0069 V, 68.27 mV, 51.00 % |
| `startup --corner tt` | 473 s | 1004 s | 2.772 us, 3.0166 V | 2.814 us, 3.0162 V |

Both runs take the same number of time steps (31 399 against 31 642, and
142 456 against 142 222), so the time goes into each step. The logic's
192 MOS (five sg13g2_dfrbpq_1 of 28 each, the lgcp_1 and six small gates)
replace the 16 of the old and2 and ENQ latch, so the circuit goes from 164
MOS, the drawn core's extraction included, to 340, and each PSP device
costs about the same at every Newton iteration, active or not. The whole-circuit runs were about 9 600 s of the 12 400 s of runs
in CI (the time budget of the user guide); at 2.3 times as long they take
CI from 27.4 minutes to about 50 on 8 cores, against the 30 aimed at.

The stock flow's netlist is larger still. A trial run of the stock flow on
the RTL (50 ns clock, default IHP platform settings) gave 24 cells: the
same five flip-flops and clock gate, six buf_4 of clock tree and five
buf_1 port buffers. One microsecond of the regulation deck at tt and
40 uA (the deck of the runs above cut to 1 us, plain ngspice, one thread):

| logic in the deck | MOS in all | time |
|---|---|---|
| none (before) | 164 | 25.5 s |
| Yosys netlist, 12 cells | 340 | 54.3 s |
| stock flow, 24 cells | 394 | 85.2 s |
| stock flow with DONT_BUFFER_PORTS=1 and CTS_BUF_LIST=sg13g2_buf_1, 19 cells | 374 | 93.3 s |

The last two were run beside other simulations, so their times scatter by
some 10 %; the flow's netlist also took 13 % more time steps. The whole
regulation run at tt and 40 uA with that trial netlist in place of the
Yosys one took 339 s (36 009 steps) and gave 3.0068 V, 68.26 mV and
49.99 %: its clock tree of buf_4 draws p_clock_uw = 10.62 uW against 5.83
with the Yosys netlist and 3.34 before the logic. At fast it gave
43.09 % (p_clock_uw = 16.75), against 44.17 % with the Yosys netlist,
and `idle_power` at tt 28.71 uW against 24.12 uW (21.9 uW in the CI run
of commit e9e5917, before the logic), in 650 s against 424 s.

## Attempts

- One clock gate for the eight copies of core_iv, each copy's nov_gen fed
  through its own buf_2: `core_iv --corner tt` 403 s before, 353 s after,
  iout_min_ua 230.69 against 230.89 uA. Kept.
- KLU in place of the default sparse solver, on the 1 us regulation deck
  with the logic: 49.1 s against 54.3 s. The gain is small because the
  devices, not the matrix, take the time. Not adopted, since every
  whole-circuit figure would have to be checked again against it.
- A larger largest time step (`.tran 0.2n 1u 0 1n`) on the same deck:
  4 438 steps in place of 7 689, but 45.4 s against 54.3 s, since the steps
  at the clock edges, where the Newton iterations are, stay. Rejected: the
  ripple is read from the computed points and would lose its peaks.
- A shorter start-up run, read from the 20 us run with the logic cut at
  earlier times: vout_settled_v 3.0162 V at 20 us, 3.0187 V at 16 us,
  3.0234 V at 12 us, 3.0268 V at 10 us, while the output still settles.
  Rejected: the figure would no longer be the settled mean.
- A shorter regulation window at load, read the same way from the 4 us run:
  at 3 us 3.0068 V, 68.07 mV and 50.89 % against 3.0069 V, 68.27 mV and
  51.00 %, but at 3.5 us 51.58 %, so the efficiency over a few skip periods
  moves by half a point with where the window ends. Not adopted.

- The flow's final netlist (15 cells, 278 transistors: seven
  dfrbpq_1, the lgcp_1 and seven small gates, no clock tree or tie cells,
  READY cleared by a run below threshold) on the same 1 us deck, three runs
  side by side on an otherwise quiet machine: 28.5 s with no logic, 54.3 s
  with the Yosys netlist, 72.5 s with the flow's; the step counts 7 641,
  7 689 and 7 668.
- reltol = 5e-4 in the whole-circuit decks, in place of the configuration's
  1e-4: the flow's netlist on the 1 us deck in 47.9 s (6 046 steps), with
  KLU as well 50.4 s. VOUT at the end, its mean, peak and trough over the
  last 0.8 us moved by under 0.04 mV against 1e-4. The regulation bench
  without the logic, at reltol 1e-3 (slow and fast, 40 uA) and 5e-4 (tt, no
  load), against the CI run of commit c234441: 3.0036 / 3.0113 / 3.0112 V
  against 3.0035 / 3.0114 / 3.0112, ripple 48.60 / 92.98 / 57.35 mV against
  48.65 / 92.97 / 57.3, efficiency 56.01 / 44.84 % against 56.04 / 44.82.
  reltol = 1e-3 at tt and no load stopped at 7.9 us with "timestep too
  small" at VREF (as in doc/failures/transient_timestep_too_small.md), and
  passed with trtol = 1 in 209 s against 169 s at 5e-4. In `.ci/run` on a
  clean clone of commit c66f49d, with 5e-4 in the regulation, startup,
  stress and idle_power decks, the trapezoidal start-up run at fast stopped
  at 8.04 us with "timestep too small" at CLK, and with a 20 fF wire load
  on CLK it stopped at 16.5 us at VOUT (`signoff sim ... startup --corner
  fast`), while the 23 regulation runs under Gear that had finished all
  passed. Adopted: 5e-4 only in the decks under Gear integration, the
  regulation bench and the model bench's whole-circuit deck (42 of the 60
  whole-circuit runs); start-up, stress, idle_power and the block benches
  keep 1e-4. In that CI run, eight to ten runs side by side, a no-load
  regulation run took 456 to 501 s, one at load 182 to 215 s and a start-up
  run 820 to 892 s, about twice the times before the logic.
- A larger largest step at no load, 2 us of the tt no-load deck with the
  flow's netlist at reltol 5e-4: 75.2 s at 0.2 ns, 60.4 s at 0.5 ns, 49.1 s
  at 1 ns. Not adopted, since 1 ns stopped no-load runs at VREF before.

## Fix

reltol = 5e-4 in the regulation decks, the flow's netlist without a
clock tree, tie cells or port buffers, the flow beside the tests and the
drawn core's sign-off beside the whole circuit's in CI. Still to try: a
no-load snapshot taken nearer the burst, which would cut the 11 us no-load
runs (19 in CI, the largest share) by up to 3 us.

Later, where no row judges supply power, the whole-circuit decks run the
same routed netlist co-simulated in Icarus (design note "Skip-control
logic in the whole-circuit runs"): 216 s against 474 s for the no-load
regulation run at tt, 81 s against 180 s at 40 uA. The no-load snapshot
was then taken nearer the burst (10 mV above it at slow and fast, 20 mV
at tt, doc/failures/no_load_window_not_settled.md): the no-load runs are
8.7 / 11 / 6.8 us at slow / tt / fast (362 / 445 / 299 s with the kit
cells at commit c310700, three side by side), and idle_power 9.5 us.
Without the bench shunts the tt no-load period grew from 5.6 to 6.95 us,
so tt, whose 16 seeds need the wider margin, keeps 11 us.

The CI run on a clean clone of commit 5e7cca6, with the co-simulated
logic, the nearer snapshot and the regulation deck at trtol 7, took
1816 s on 8 cores (13 240 s of runs), against 3787 s (27 479 s) for
commit 1fc8a3e: still 16 s over the 30 minutes aimed at. The stress runs
start after the 42 regulation runs, and signoff has no key to start them
first.
