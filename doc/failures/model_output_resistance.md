# Model output resistance from continuous pumping

## What failed

The model's charge per pulse is C_total(Voc - VOUT)/N, with C_total = C + Cs
taken from the core's output resistance N/(C_total f). The first extraction
ran the core under its plate drivers with the output held by a source and
the clock never gated, as core_iv does, and read the resistance from the
mean output current.

Single runs at tt of the first core deck (output held, window 0.31 to
0.51 us, and a longer run with held copies at 3.0, 3.5 and 4.0 V and an open
copy, window 1.31 to 1.51 us):

| output held at | 2.5 V | 3.0 V | 3.5 V | 4.0 V | open |
|---|---|---|---|---|---|
| mean output current | 277.7 uA | 241.8 uA | 177.3 uA | 100.9 uA | 4.627 V |

The slope between 2.5 and 3.0 V gives 14.0 kOhm, so C_total = 10.7 pF and
Cs = -13.9 pF. The chord from 3.0 V to the open-circuit level gives
6.73 kOhm, so C_total = 22.3 pF and Cs = -2.3 pF, below the 24.6 pF
flying capacitor alone.

## Cause

The core's current flattens below 3 V, where the switches' gate drive falls
with VOUT, and at 20 MHz its nodes do not finish each transfer, so the
switches' resistance adds to N/(C_total f). The equation has no term for
either. In skip mode the pump never runs continuously: every pulse starts
from idle nodes and delivers 13.6 pC at 3.0 V at tt, against 12.1 pC a cycle
when pumping continuously.

## Fix

The model bench reads Voc from the open core under its drivers and the
output resistance from one skip pulse from idle into 3.0 V (pulse deck):
R_out = (Voc - 3.0 V)/(q_pulse f). At tt this gives 5.98 kOhm and
Cs = 0.47 pF, about the extracted wiring and the switches' junctions. At
fast the same route gives Cs = -1.30 pF: a pulse there delivers 18.2 pC in
place of the 19.1 pC that C = 27.1 pF would give, and the 7.1 ns delivery
time constant shows the switches' resistance. Cs and Vsw are therefore the
equation's effective values at the corner, not device capacitances.
