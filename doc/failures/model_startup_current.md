# Model started up 2 to 4 times too fast

## What was seen

With every pulse's charge from the equation, (C+Cs)(Voc − VOUT)/N, the
model's cold start at 40 uA reached 2.85 V in 1.24 / 1.72 / 0.98 us
(model sweeps at bd81aff, tt / slow / fast) against 2.77 / 4.31 / 2.07 us on
transistors (startup bench, CI run of commit e9e5917). The output
resistance is read near 3 V; at 1 V the equation gives the core 0.49 to
0.71 mA, where core_iv's held outputs give 231 to 313 uA.

## Attempts

Output current under continuous pumping at each level, uA (tt; the
core_iv bench with the output held, and the core under its drivers charging
200 pF under 40 uA from a cold start, the mean of four whole cycles about
the level's crossing; single `signoff sim` runs at 7cb7f68):

| VOUT (V) | 0.3 | 0.6 | 1.0 | 1.5 | 2.0 | 2.5 | 2.85 | 3.0 |
|---|---|---|---|---|---|---|---|---|
| held (core_iv) | 287.5 | 230.7 | 258.9 | 272.6 | 264.0 | 273.5 | 256.1 | 241.8 |
| cold start (model_start) | 276.0 | 200.5 | 230.2 | 256.6 | 264.1 | 243.0 | 226.6 | 218.0 |

While the output rises, the core's own nodes rise with it and take part of
the charge, so the start gives 0 to 30 uA less than the held output.

Model's cold start to 2.85 V, us (model sweeps, parameters of the model
bench at the same corner):

| pulse charge | tt | slow | fast |
|---|---|---|---|
| equation for every pulse | 1.24 | 1.72 | 0.98 |
| held table after a pulse, equation after an idle cycle (the first pulse too) | 2.265 | 3.566 | 1.647 |
| cold-start table after a pulse, equation for the first pulse | 2.489 | | |
| held table after a pulse and for the first pulse after EN | 2.365 | 3.804 | 1.723 |
| cold-start table after a pulse and for the first pulse after EN | 2.604 | 4.224 | 1.917 |
| transistors (startup bench, e9e5917) | 2.77 | 4.31 | 2.07 |

The equation's first pulse from a rested core at 0.36 V is 36 pC at tt,
about three times what the core gives in its first cycles: the equation
holds near regulation only.

## Fix

The model bench model_start runs the core under its clock gate and drivers
from a discharged output into 200 pF, 40 uA and the divider, with the pump
request held high, and gives the table of the second row (95 / 143 / 63 s
of CPU at tt / slow / fast). The model delivers I(VOUT)/f for a
pulse that follows a pulse in the cycle before and for the first pulse
after EN rises, and the equation's charge for a skip pulse after an idle
cycle, so regulation keeps the law that the agreement row judges. The core
alone reaches 2.85 V in 2.766 / 4.313 / 2.075 us in these runs, so the rest
of the circuit adds nothing to the start-up time; the model's remaining
6 / 2 / 7 % comes from its clamps, which lift the output to Vin − V_CLAMP at
once, where the transistors take about 0.1 us from 0 V.
