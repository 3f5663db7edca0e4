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

## Both levels

With the second output level the snapshot holds each corner's state at SEL
low and at SEL high, and every .ic expression picks by `sel` first, then by
VDD. `make skip-state` runs six 40 us skip_orbit runs, three at once, and
the generator checks each run's corner by its supply and its level by its
divider ratio (VOUT over the tap, 4.956 or 5.456). The runs were made on
the circuit and skip_orbit deck of commit 160fc81 (2 x 432 um divider
units, the 8-unit string and its switch, the comparator's 20/2 um input
pair), as `signoff sim signoff/purepump.toml skip_orbit --corner C --at
sel=S --samples 0 -j 1`, 630 to 715 s each from deck to log, three side by
side. The snapshots of commits 2daf530 (10 / 20 / 10 mV above the burst
level) and 28d688c (20 mV, below) are generated from them. The SEL-low
runs started from the older SEL-low state of commit 160fc81. The file held
no SEL-high state, so the SEL-high runs started from that state with VOUT,
its well and the divider's string scaled to the new ratio and n4 lifted by
the same step; the divider's tap relaxes with a time constant of 3 to 6 us,
and their periods had settled by about 25 us.

| corner, level | last period | mean | ripple | divider ratio |
|---|---|---|---|---|
| slow, SEL low | 6.50 us | 2.99088 V | 44.84 mV | 4.9531 |
| tt, SEL low | 6.90 us | 3.00236 V | 66.70 mV | 4.9541 |
| fast, SEL low | 5.55 us | 3.01395 V | 89.49 mV | 4.9556 |
| slow, SEL high | 4.30 us | 3.28694 V | 34.32 mV | 5.4527 |
| tt, SEL high | 5.05 us | 3.29885 V | 55.55 mV | 5.4538 |
| fast, SEL high | 4.35 us | 3.31091 V | 78.71 mV | 5.4546 |

The fast SEL-low orbit's last two periods differed by 0.30 mV in mean
(3.01425 and 3.01395 V) with no trend over its last four periods, whose
lengths alternate between 5.50 and 5.55 us: a settled orbit moves by a
clock cycle and its mean with it. The generator's settled-mean tolerance
went from 0.3 to 0.5 mV; the ripple's stays 0.3 mV.

At 10 mV above the burst level at slow and fast, as before, the first
decision came below VREF at both levels, and the no-load window opened
with a burst at the first clock edge (0.161 us): 2.9947 V, 52.7 mV and
7.7 us at slow against the orbit's 2.9909 V, 44.8 mV and 6.5 us, and
3.0170 V, 95.2 mV at fast against 3.0140 V, 89.5 mV; at SEL high 3.2907 V
and 41.6 mV at slow, 3.3140 V and 84.2 mV at fast (regulation at no load,
commit e69f18f). The 20/2 um input pair kicks VREF further down in the
orbit (0.5947 to 0.5959 V at the snapshot against 0.5973 to 0.5979 V with
20/1 um), and VREF relaxes towards 0.6 V while the bench's clock waits
110 ns, so a tap 2 mV above its burst level is no longer enough. The
snapshot now stands 20 mV above the burst level at every corner, as tt
already did, and the no-load runs are 10.1 / 11 / 7.4 us at SEL low and
7.6 / 7.6 / 6.1 us at SEL high (slow / tt / fast).

From it, the first whole period of the no-load regulation runs against the
orbit's last (`signoff sim signoff/purepump.toml regulation --corner C
--at sel=S --at iload=0 --samples 0`; slow and fast at commit 28d688c, tt
at e69f18f, whose tt state and stop times are the same):

| corner, level | first burst | window | mean | ripple | against the orbit | run, deck to log |
|---|---|---|---|---|---|---|
| slow, SEL low | 2.961 us | 6.55 us | 2.9910 V | 44.99 mV | +0.1 mV, +0.15 mV | 169 s |
| tt, SEL low | 2.011 us | 6.90 us | 3.0025 V | 66.70 mV | +0.1 mV, 0.0 mV | 193 s |
| fast, SEL low | 1.161 us | 5.55 us | 3.0142 V | 89.49 mV | +0.25 mV, 0.0 mV | 142 s |
| slow, SEL high | 2.661 us | 4.30 us | 3.2869 V | 34.33 mV | 0.0 mV, 0.0 mV | 123 s |
| tt, SEL high | 1.861 us | 5.10 us | 3.2986 V | 55.75 mV | -0.25 mV, +0.2 mV | 137 s |
| fast, SEL high | 1.111 us | 4.30 us | 3.3109 V | 78.70 mV | 0.0 mV, 0.0 mV | 111 s |

Every first burst comes after an idle gap, and every window agrees with its
orbit within 0.3 mV in mean and ripple, the orbit's own jitter; the next
burst comes 0.59 to 0.69 us before the stop time at slow and fast, 2.1 us
at tt and SEL low (kept for the 16 seeds), 0.64 us at tt and SEL high.
