# No-load regulation figures taken before the skip periods settled

## What failed

At no load the regulation bench ran 16 us from its skip-state .ic and
measured the whole skip periods after the first. In the CI run of commit
f119c69 that gave 3.027 V mean and 98.8 mV of ripple at tt, over a 9.05 us
period. A 40 us no-load run of the same bench at each corner (2026-12-24)
showed the skip periods still changing for three or four periods, and
settling at 3.0115 V, 57.3 mV and 5.6 us at tt (3.0077 V, 36.6 mV, 4.85 us
at slow; 3.017 V, 81.5 mV, 4.9 us at fast). The figures in CI were those of
a transient, and the 16 us runs were the largest share of CI time.

## Cause

Each skip burst at no load is one clock pulse, and the charge that pulse
delivers depends on the state the idle gap leaves in the core (n2 and n3,
the bootstrap node n4 and the floating wells) and on the divider's tap,
which settles over microseconds. The .ic set only VOUT, the tap and the
four pump nodes, at levels guessed from the stage equations, and it left
three latches to the operating point: ENQ came up low at tt and slow (so P2
and P4 started low), and the comparator, whose clock is high before the
first clock edge, came up balanced and resolved to pump at once.

## Fix

The skip-state .ic is now a snapshot of the settled no-load orbit at each
corner, taken from those 40 us runs where the output falls through 25 mV
above the level at which the next burst starts, at the phase of the clock
at which the bench starts, with the three latches set:
bench/skip_state.inc. The first burst after it comes once the output has
fallen to the comparator's threshold, after an idle gap, so the window is
the first whole skip period and the run is 11 us long. From that .ic the
first period gives 3.0112 V, 57.3 mV and 5.6 us at tt, 3.0075 V, 36.6 mV
and 4.9 us at slow, and 3.0173 V and 81.6 mV at fast, the settled figures
within 0.3 mV. In the CI run of commit e9e5917 (12 us runs) the second
burst of the 16 seeds at tt came by 9.46 us at the latest.

Three snapshots missed. With only ENQ, the pump nodes and the wells set,
the comparator's balanced latch fired at the first clock edge and the first
period gave 3.023 V and 81 mV at tt. With the latch set but VREF and the
tap read at the other phase of the comparator clock at fast, the tap
started 2 mV off its mean, which it keeps for microseconds, and the first
burst came 12 mV low. A snapshot 15 mV above the burst level saved another
microsecond, but one seed at tt (sample 4), whose threshold sits higher,
then pumped at the first clock edge from below its own threshold and gave
66.6 mV of ripple against 60.0 mV after a natural idle gap. At 20 mV every
seed idled first and the figures agreed within 1 mV, but one seed (sample
3) stopped at 5.4 us with "timestep too small" at the comparator's supply,
so the 25 mV snapshot, whose runs had finished in two CI runs, is kept.

Later the bench shunts left the divider (doc/failures/bench_node_shunts.md),
the orbit changed (ripple 66.8 / 44.9 / 89.5 mV, periods 6.95 / 6.6 /
5.6 us at tt / slow / fast), and the snapshot is now generated:
`make skip-state` runs the skip_orbit bench (the no-load regulation deck,
40 us, every node that holds charge saved) at each corner, and
`python3 -m purepump.snapshot` writes the analog .ic lines of
bench/skip_state.inc from the last whole period of each, once the last two
agree within 0.3 mV in mean and ripple. It stands 20 mV above the burst
level at tt, for the seeds, and 10 mV at slow and fast. At 5 mV the first
decision at slow and fast came below VREF, which relaxes from its kickback
while the bench's clock waits 110 ns, and the first period gave 2.9908 V
and 48.2 mV at slow and 3.0127 V and 91.9 mV at fast, 1.6 and 0.9 mV off.
The old snapshot, with the new circuit, gave 3.0021 V at tt, 1.5 mV off.

With the 3.6 um fixed unit the snapshot was taken again from 40 us
no-load runs with the logic co-simulated (`make skip-state` at commit
a2d99a2, run as three side-by-side `signoff sim ... skip_orbit` runs of
621 to 684 s). Their last whole periods give 3.00351 / 2.99264 /
3.01534 V and 66.6 / 44.8 / 89.3 mV at tt / slow / fast; the short
no-load runs from the new snapshot in the CI run of commit 5e7cca6 give
3.00342 / 2.99259 / 3.01576 V and 66.59 / 44.78 / 89.56 mV, within
0.09 / 0.05 / 0.42 mV of them.
