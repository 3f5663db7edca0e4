# Divider of 84 short units

## What failed

The first divider drew its 1.5 MOhm as 84 rhigh units of 17.9 kOhm (ratio
84/17) with 83 cmim units as the speed-up pair. With the comparator clock
chain it made each whole-circuit time point cost about 9 ms in ngspice, and
the first whole-circuit start-up run did not finish within 10 minutes.

## Cause

Each rhigh instance is an r3_cmc model with its own internal nodes, and each
cmim a capacitor with a series resistor and node; 167 instances on one net
for a ratio that five equal units give as well.

## Fix

Five equal units of 300 kOhm (1.5 um wide, 322 um long, four on top and one
below, ratio 5, threshold 3.0 V at 0.6 V) and a speed-up pair of five 3.75 pF
cmim units (one on top, four below). The divider bench
(`signoff sim signoff/purepump.toml divider --corner tt`) gives ratio = 5,
i_uA = 1.94 and vth_v = 3.0. The threshold now sits at 3.0 V rather than
3.0 V less half a step, so the skip-mode mean sits about half a step above
3.0 V; the regulation run at tt and 40 uA gave vout_mean_v = 3.02.

Later the same day a short 3.8 kOhm unit under the bottom unit set the ratio
to 4.95 (threshold 2.97 V), since with ratio 5 the mean sat at 3.014 to
3.048 V over the corners and up to 3.097 V over 16 seeds. The CI run of
2026-12-24 gives 2.983 to 3.018 V over the corners and 2.975 to 3.034 V
over the seeds.
