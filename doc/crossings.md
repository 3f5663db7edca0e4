# Crossings of the specification's ranges

The three corners pair slow transistors with low supply, cold and low
cmim, and fast transistors with high supply, hot and high cmim. The
specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them, outside CI, on the schematic.

| crossing | process | supply | temperature | rhigh | cmim |
|---|---|---|---|---|---|
| slow, 1.32 V | ss | 1.32 V | -40 C | wcs | bcs |
| fast, 1.08 V | ff | 1.08 V | 125 C | bcs | wcs |
| slow, high cmim | ss | 1.08 V | -40 C | wcs | wcs |
| fast, low cmim | ff | 1.32 V | 125 C | bcs | bcs |

The supply crossings are the configuration's own corners with another
supply:

    signoff sim signoff/purepump.toml BENCH --corner slow --at vdd=1.32 --samples 0
    signoff sim signoff/purepump.toml BENCH --corner fast --at vdd=1.08 --samples 0

The cmim crossings need corners that the locked limits do not hold, so a
scratch configuration, build/crossings/purepump.toml, holds the project's
cells and block benches with two corners of its own, slow_hicap and
fast_locap (the slow and fast corners with the cmim corner swapped):

    signoff sim build/crossings/purepump.toml BENCH --corner slow_hicap --samples 0

That file is written by hand under build/ and is not committed; its
corners are the table's last two rows.

## Figures

Limits are those of the own rows where one exists; the other figures are
for comparison with the corners in the README.

| block (bench) | figure | tt / slow / fast | slow, 1.32 V | fast, 1.08 V | slow, high cmim | fast, low cmim |
|---|---|---|---|---|---|---|
| comparator (comparator) | vos_mv, offset (within 6 mV) | -0.49 / -0.04 / -1.94 | -0.05 | -1.44 | 0.06 | -1.99 |
| | hyst_mv | -0.47 / 0.17 / -2.07 | -0.17 | -1.56 | 0.08 | -1.92 |
| | pwr_uw | 5.64 / 3.87 / 9.19 | 5.20 | 6.70 | 3.88 | 9.18 |
| divider (divider) | ratio_error_pct (within 0.3 %) | -0.032 / -0.027 / -0.042 | -0.027 | -0.041 | -0.027 | -0.042 |
| | i_uA | 1.94 / 1.33 / 3.25 | 1.33 | 3.25 | 1.33 | 3.25 |
| | err_early_pct, tap 100 ns after a 50 mV step | 2.62 / 2.69 / 2.49 | 2.69 | 2.49 | 2.40 | 2.80 |
| nov_gen (nov) | sep_max_ns (at most 0.5) | 0.210 / 0.249 / 0.192 | 0.137 | 0.224 | 0.239 | 0.164 |
| | t_rise_p1_ns / t_fall_p1_ns | 1.80, 1.68 / 2.29, 2.14 / 1.47, 1.68 | 1.54, 1.44 | 1.89, 2.15 | 2.79, 2.61 | 1.20, 1.38 |
| clock_gate (nov) | cmp_delay_ns | 9.21 / 11.45 / 6.60 | 10.59 | 7.02 | 12.38 | 6.00 |
| | gclk_pulses, gclk_runts | 4, 0 at each | 4, 0 | 4, 0 | 4, 0 | 4, 0 |
| | p4_max_while_disabled_v | 4e-6 / 4e-5 / 5e-5 | 3e-7 | 3e-4 | 5e-4 | 2e-5 |
| pump_core (pulse), extracted | q_rev_mo_pct (at most 10) | 1.05 / 2.44 / 0.43 | 0.62 | 1.67 | 2.01 | 0.51 |
| | q_out_pc | 12.67 / 8.06 / 17.33 | 14.78 | 9.77 | 9.91 | 14.53 |

The comparator figures are those of its 20/1 um input pair: at the corners
from the README's CI run, at the crossings from single runs of the
commands above on that commit's comparator and bench (2026-12-24). The
corners' divider and nov figures are from the runs of
`signoff sim signoff/purepump.toml BENCH --corner C --samples 0`; the pulse
figures are those of the drawn core, extracted: at the corners from the
README's CI run, at the crossings from single runs of the same commands
(with the scratch configuration given pump_core's layout key for the cmim
crossings), all four after the core was drawn.

## Findings

Every block works at every crossing and every own row holds there. The
slow corner with high cmim is the slowest case for the plates (2.79 ns
rise) and the comparator clock (12.4 ns after CLK falls, which leaves
12.6 ns before the next rising edge, against at least 10). On the drawn
core the largest reverse charge through MO at a crossing is 2.01 % (slow,
high cmim), under the slow corner's 2.44 %, and fast transistors at 1.08 V
give the smallest charge per pulse among the fast cases (9.77 pC), still
above the slow corner's 8.06 pC. No block had
to be mended, so no crossing was added as a row.
