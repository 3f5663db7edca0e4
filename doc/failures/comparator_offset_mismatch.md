# Comparator offset under mismatch

## What failed

The comparator bench with 16 fixed seeds at tt (`signoff sim
signoff/purepump.toml comparator --corner tt --samples 16`) gave an
input-referred offset sigma of 3.43 mV (samples from -8.44 to 3.81 mV) with
a 4/2 um input pair and 1/0.5 um latch pairs. Five sigma, times the divider
ratio of 4.95, is 85 mV at VOUT, and with the divider's 3 sigma (19 mV),
half the fast ripple (48 mV) and the worst mean (18 mV) the window of
design review D7 came to 170 mV against 150 mV.

## Cause

The input pair alone gives 1.95 mV of differential sigma (3.9 mV um over
8 um2, times the square root of 2). The rest, about 2.8 mV, is the latch
pairs' offset as referred to the inputs: 1 um2 NMOS and PMOS latch devices
and a long input pair whose low gm/ID gives little gain before the latch
trips.

## Attempts

Each over the same 16 seeds at tt:

| input pair | latch NMOS | latch PMOS | sigma (mV) | power (uW) |
|---|---|---|---|---|
| 4/2 um | 1/0.5 um | 1/0.5 um | 3.43 | 2.9 |
| 16/1 um, 2 fingers | 2/0.5 um | 2/0.5 um | 1.89 | 5.2 |
| 12/1 um, 2 fingers | 2/0.5 um | 1/0.5 um | 2.13 (2.41 with the final bench) | 4.1 |
| 16/1 um, 2 fingers | 2/0.5 um | 1/0.5 um | 2.16 | 4.6 |
| 16/1 um, 2 fingers | 2/0.5 um | 2/0.5 um | 2.14 | 4.8 |
| 20/1 um, 2 fingers | 2/0.5 um | 1/0.5 um | 1.98 (2.02 with the shorter ramps) | 5.5 |

The second attempt cost 2.8 uW more at fast and 40 uA, which took the
efficiency to 42.6 %, below the 43 % aimed at.

## Fix

The third row, until the core was drawn (below). In its first run one seed
stopped with a too small timestep on the bench's clock input, and the bench
then showed that at fast the comparator was still low when its rising ramp
began, since the kickback's mean current had not settled on the 240 kOhm
tap. The bench now uses the gear method, a plain 1 kOhm clock source with 20
fF of wire, 6 us of settling and a ramp of 50 mV either side at the tap, and
refuses a run whose trip points do not lie on their ramps. Over the same 16
seeds it gives 2.41 mV sigma (-6.28 to 4.42 mV), which closes the window at
145.3 mV (doc/design_review.rst, D7). The first row of the table was run
with the earlier bench and was not run again.

## The drawn core

With the core drawn, the window of D7 came to 155.3 mV with the 12/1 um
pair's 2.41 mV, and the own row comparator_offset_sigma was tightened to
2.15 mV. The last three rows of the table above were run for it
(2026-12-24, 16 seeds at tt, ramps of 50 mV either side; power at tt).
The pair's share falls as the square root of its area and the latch's
stays at about 1.1 mV, so the wider latch PMOS gained almost nothing. The
20/1 um pair is kept. The comparator bench's ramps now span 25 mV either
side at the same slope, which gives 2.02 mV over the same seeds (1.78 mV
at slow, 2.20 mV at fast) and -0.49 / -0.04 / -1.94 mV of systematic
offset at tt / slow / fast.

## A new draw of the seeds (second output level)

The second level added devices to the divider, which sits before the
comparator in the comparator bench, so the same 16 seeds drew other values
for the comparator's devices. With the 20/1 um pair the bench then gave
2.34 mV (`signoff sim signoff/purepump.toml comparator --corner tt
--samples 16`, commit cdafa56, 2026-12-25) against the 2.15 mV that the
window allows: the 2.02 mV of the earlier set was one draw of a figure
whose 16-seed estimate spreads by about 18 %, and the true sigma sits near
the limit. The pair stays most of it: on the new set a 30/1 um pair gave
1.96 mV, so the pair is about 2.2 mV of the 2.34 and the rest about 0.75 mV.

Over that new set, at tt (power, kickback at the inputs):

| input pair | latch NMOS | latch PMOS | sigma (mV) | nominal offset (mV) | power (uW) | kickback (mV) |
|---|---|---|---|---|---|---|
| 20/1 um | 2/0.5 um | 1/0.5 um | 2.34 | -0.60 | 5.6 | 4.7 |
| 20/1 um | 4/1 um | 2/1 um | 1.77 | -12.9 | 8.2 | 4.7 |
| 20/1 um | 4/1 um | 1/0.5 um | 1.84 | -12.9 | 7.5 | 4.7 |
| 30/1 um | 2/0.5 um | 1/0.5 um | 1.96 | -0.06 | 8.0 | 7.2 |
| 40/1 um, 4 fingers | 2/0.5 um | 1/0.5 um | 1.72 | 0.02 | 9.8 | 9.1 |
| 28/1.5 um | 2/0.5 um | 1/0.5 um | 1.75 | 0.02 | 10.3 | 9.8 |
| 20/2 um | 2/0.5 um | 1/0.5 um | 1.75 | -0.08 | 9.5 | 9.0 |

The longer latch NMOS left a systematic offset of 13 mV, and was dropped
unexamined. The 20/2 um pair is kept: the least power of the three near
1.7 mV. At slow and fast its nominal offset is 0.08 and -0.28 mV (-1.84 mV
with the 20/1 um pair at fast), its power 6.7 and 14.4 uW (3.9 and 9.2
uW), about 0.8 of a point of efficiency at fast and 40 uA. The bench's
1 mV decision-time step no longer decides within its 3 us, since the
larger kickback's mean shift of the tap has not settled (the bench prints
a note and leaves t_decide_ns out, as it was written to); the model bench
measures the decision time in its own loop deck.
