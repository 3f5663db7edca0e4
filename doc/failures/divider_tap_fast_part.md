# Divider tap short of VOUT after the wider units

## What failed

With the second level's divider (units 2 x 432 um, the 8-unit string and
its switched capacitor) and the speed-up pair left at 50 um squares, the
divider bench put the tap 5.1 to 5.5 % short of a 50 mV step 100 ns after
it (2.4 to 2.6 % in the CI run of commit 5e7cca6). On the whole circuit:

- the stress bench at slow and 1.32 V peaked at 3.23 V on the SEL-low
  start-up (3.11 V in the stress runs of commit 5e7cca6), and its largest
  hv voltage at SEL low rose from 3.19 to 3.23 V;
- a start-up at SEL high peaked at 3.41 / 3.43 / 3.44 V (slow / tt /
  fast), and its window mean at 12 us was still falling (3.340 V at slow,
  against 3.279 V in regulation at 40 uA);
- a start-up at SEL low and tt gave vout_settled_v 3.028 V and
  ripple_settled_mv 158.6 (3.007 V in the CI run of commit 5e7cca6).

(Runs of commit 160fc81 and the level-change branch, 2026-12-25.)

## Cause

The strings' capacitance to substrate adds to the tap's bottom side. The
wider units have 1.8 times the area, and the third string hangs on the tap
at either level, so the tap's fast part, Ctop / (Ctop + Cbottom), fell
further below the DC ratio. In a start-up VOUT ramps by 3 V while the tap
follows its fast part, so the comparator first sees the threshold late,
and the rest comes only with the divider's time constant (6.0 / 8.1 /
3.9 us at tt / slow / fast: model bench).

## Fix

Ctop 51 um square in place of 50 um (3.9 pF against 3.75 pF). Divider bench
at tt: 51 um leaves the tap 2.3 % short at SEL low and 0.9 % at SEL high,
51.5 um 1.2 % short and 0.3 % over, 52.5 um over at both. 51 um keeps both
levels on the short side, as the pair was built. With it (commit 4438883
and later, signoff sim):

- stress at slow and 1.32 V: VOUT peak 3.165 V at SEL low, largest hv
  voltage 3.212 V at SEL low and 3.283 V at SEL high;
- start-up at SEL high: peak 3.345 / 3.361 / 3.374 V at slow / tt / fast,
  vout_settled_v 3.308 / 3.308 / 3.310 V;
- start-up at SEL low, tt: peak 3.125 V, vout_settled_v 3.017 V, ripple
  124.6 mV; the 1 us means fall from 3.09 V at 3 us to 3.00 V at 15 us
  (3.05 to 3.00 V over the same span in the CI run of commit 5e7cca6).

The SEL-low start-up still relaxes more slowly than before, since the
divider's time constant is longer; the function row's settled mean moved
by 10 mV within its 2.85 to 3.15 V.
