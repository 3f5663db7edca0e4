# Bench node shunts set the regulated level

## What failed

Every whole-circuit bench set `.options rshunt=1e9`: 1 GOhm from every
node to ground, for the operating point of the core's floating switch
gates and wells. It also loaded every node of the 1.5 MOhm divider and
lowered its tap, so every printed mean sat above the circuit's own, and the
model's OFFSET carried the bench's error (design review R3). From the
divider's operating point alone the shift was put at 15 / 23 / 9 mV at tt /
slow / fast, and the plan was to remove the shunts and shorten the
divider's fixed unit to bring the means back to 3.0 V.

Three things went wrong on the way.

- A fixed unit of 3.37 um (ratio +0.18 %), chosen from that estimate,
  overshot. Without the shunts the regulation bench gave 3.0054 / 2.9943 /
  3.0169 V at no load (36 us runs, the last whole periods) and 3.002 /
  2.999 / 3.0086 V at 40 uA (`regulation --corner C --at iload=40u`),
  centred at 3.0056 V. The no-load means fell by less than the tap
  predicts: the shunts had also drained the pump nodes n2 to n4 and the
  wells through each idle gap, so that without them the bootstrap node n4
  idles 0.26 V higher at tt, each skip pulse lifts the output further, and
  the no-load ripple grew by 7 to 9 mV (66.8 / 44.9 / 89.5 mV against
  57.3 / 36.6 / 81.6). The unit went back to 4.1 um for the final runs.
- 1 GOhm on the eight floating nets alone still drained them: in 4 us of
  idling at tt, w3 fell by 0.29 V and n4, through the shunts on wr and go,
  by 8 mV, and n4 sets the next pulse's charge. With 1 TOhm in their
  place (and the new snapshot) the 40 uA means fell by a further 5.3 / 12.7 / 2.3 mV at tt /
  slow / fast, once the ratio is allowed for. The shunts are 1 TOhm, as in the pulse
  benches; the operating point holds with them at every corner, and halving
  them moves no figure (below).
- At slow (-40 C) the orbit settles slowly: 36 us from the previous
  snapshot still left the last two periods 0.26 mV and 0.49 mV apart in
  mean and ripple. The snapshot generator refuses an orbit whose last two
  whole periods differ by more than 0.3 mV in mean or ripple or 2 % in
  length; the slow run that it read ran 40 us from a state taken from the
  first.

## Cause

An ngspice `rshunt` option loads every node of a bench, the divider's and
the rhigh models' inner nodes too, and at 1 GOhm it takes nanoamperes from
nodes that idle for microseconds on picofarads or less.

## Fix

bench/shunts.inc puts 1 TOhm from the core's eight labelled floating nets
(g1, g2, g3, go, m3, w3, wo, wr) to ground and nothing else; every
whole-circuit deck reads it through bench/stimulus.inc, and the isolbox
deck too. The model bench's core decks carry the same eight resistors on
their own core, and its loop deck none, so its OFFSET is the comparator's
and the loop's. core_iv and the pulse benches hold no divider and keep
their option for now: whether it moves their figures was not yet run. The skip-state snapshot is read again from settled
runs without the shunts (doc/failures/no_load_window_not_settled.md).

Runs at commit c310700 (`signoff sim signoff/purepump.toml regulation
--corner C --at iload=I --samples 0`, the second with `--at
rshunt_core=5e11`), against the 1 GOhm option on every node (the CI run
of commit 1fc8a3e; the no-load ripple from the settled runs of
doc/failures/no_load_window_not_settled.md); mean in V, ripple in mV:

| corner, load | CI, 1 GOhm on every node | 1 TOhm on eight nets | 0.5 TOhm |
|---|---|---|---|
| tt, 0 uA | 3.011, 57.3 | 3.00052, 66.70 | 3.00052, 66.70 |
| slow, 0 uA | 3.008, 36.6 | 2.98902, 44.92 | 2.98902, 44.92 |
| fast, 0 uA | 3.017, 81.6 | 3.01182, 89.42 | 3.01182, 89.42 |
| tt, 40 uA | 3.007, 68.3 | 2.99130, 71.50 | 2.99130, 71.50 |
| slow, 40 uA | 3.004, 48.6 | 2.98103, 50.01 | 2.98103, 50.01 |
| fast, 40 uA | 3.011, 93.0 | 3.00102, 91.29 | 3.00102, 91.29 |

Halving the shunts moves no mean and no ripple by 0.01 mV. The
efficiency at 40 uA is 51.35 / 56.59 / 44.24 % (50.7 / 55.3 / 43.8 % in
CI).

At 20 uA the means are 2.9961 / 2.9845 / 3.0067 V and the ripple 68.6 /
46.7 / 90.0 mV. The run at fast stopped at 2.69 us with "timestep too
small" at VREF (doc/failures/transient_timestep_too_small.md), which the
1 GOhm option had damped; with trtol = 1 it finished in 259 s (3.00670 V,
90.04 mV), with reltol = 1e-4 in 271 s (3.00669 V, 90.04 mV). Once
the logic was co-simulated at that load, the same run finished under
trtol 7 in 73 s (3.00836 V, 91.06 mV, with the 3.6 um fixed unit and a
2.35 us window, the divider of commit a2d99a2), and the deck went back to trtol 7,
which the co-simulation keeps with `set xtrtol=7`: a `.options trtol=1`
holds every run at 1, since ngspice raises it to xtrtol only from above 1.
Checked with it at commit 642c9fc: slow at no load 2.98901 V, 44.92 mV;
fast at no load 3.01184 V, 89.42 mV; tt at 40 uA 2.99126 V, 71.49 mV,
51.38 %; within 0.05 mV and 0.03 points. Those runs took 360 to 420 s,
278 s at load, beside other runs; the cost of trtol = 1 is not yet timed
on a quiet machine.
`idle_power` at tt: 22.02 uW (25.2 uW in CI) in 470 s for 9.5 us.

## Operating point at slow without the node shunt option

In `.ci/run` on a clean clone of commit 6fa53ea, the stress run at slow
and 1.32 V gave no value: its operating point failed ("Transient op
failed, timestep too small", every node nan after gmin and source
stepping), and hv_stress, substrate_junction and nwell_junction had no
figure at that corner, so the sign-off failed. The same deck cut to 30 ns
(`signoff sim` of a scratch configuration, `--corner slow --at vdd=1.32`)
failed the same way with kit-cell and with co-simulated logic, and passed
with `.options rshunt=1e9` and with `.options rshunt=1e12`. The model
bench's cold-start deck failed the same way at slow (node en). The stress
deck now sets 1 TOhm from every node, which moves the divider's tap by
about a thousandth of the 1 GOhm option's shift, and the cold-start deck
keeps its 1 GOhm option. The regulation, start-up and idle decks kept the
shunts on the core's eight floating nets alone, and their operating points
held at every corner in that run.
