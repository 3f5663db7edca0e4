# Divider ratio sigma on a new draw of the seeds

## What failed

The second level added eleven devices to the divider (eight string units,
a capacitor, the switch) and a kit buffer to the divider bench, so the
same 16 seeds drew other values for the five old units. With the 1.5 x
322 um units the ratio's sigma at SEL low came to 0.258 % (`signoff sim
signoff/purepump.toml divider --corner tt --samples 16`, 2026-12-25)
against 0.209 % over the earlier set and the 0.22 % of the own row
divider_ratio_sigma, which closes the regulation window (design review D7).

## Cause

Nothing in the circuit at SEL low changed: no current flows through the
new string. A sigma from 16 seeds spreads by about 18 %, and the units'
true sigma sat near the limit.

## Fix

Wider and longer units of the same resistance: 2 x 432 um (864 um2
against 483 um2), and the short fixed unit 4.85 um long at 2 um (ratio
4.9546 at tt, as 4.9544 before). Over the new set the sigma is 0.192 % at
SEL low and 0.180 % at SEL high (same run). The strings' larger
capacitance to substrate leaves the tap 5.1 to 5.5 % of a 50 mV step away
100 ns after it (4.1 % before), on the side the speed-up pair already
leaves it.
