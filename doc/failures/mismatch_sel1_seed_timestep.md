# A mismatch seed at 3.3 V stopped by the simulator

## What failed

`make mismatch-sel1` (the regulation bench at SEL high and 40 uA, 16 fixed
seeds at tt, kit-cell logic), run at commit 317a462 on 2026-12-25: seed 15
stopped at 2.05 us of its 4 us with ngspice's "Timestep too small ...
trouble with node "clk"". The other 15 seeds gave means of 3.274 to
3.309 V (doc/mismatch_sel1.csv). The same seed ran to its end at SEL low
in the CI run of commit e4dd12a, and the 16 seeds at SEL high of commit
d1edfc6 (before the divider's 51 um top capacitor and the new snapshot)
all ran.

## Cause

Not found. The node is the bench's clock input: the 1 ns edges of the
clock source through 1 kOhm into a kit buf_1, with no other capacitance.
The comparator bench met the same stop at its clock input and was mended
with 20 fF of wire on that node (bench/comparator.sp).

## Trial

A scratch copy of the regulation deck and bench/stimulus.inc with 20 fF
from CLK to ground, as the comparator bench has, run on the same 15 seeds
(`signoff sim` of a scratch configuration, `--corner tt --samples 15`,
2026-12-25, circuits of commit 317a462): every seed ran to 4 us, seed 15
gave 3.294 V and 60.7 mV, and the others moved by under 1 mV (3.2747 to
3.3081 V over the 15).

## Fix

Not adopted yet: the wire capacitance changes every whole-circuit run of
the locked rows, so it waits for a CI run of its own. Until then the table
keeps seed 15 as an empty row and a listed miss, and the make target fails
on it. Listed in signoff/pending.
