# Model read the regulated level 7 to 23 mV low

## What was seen

The model bench at bd81aff gave the model's mean output at 40 uA below
the transistors' at every corner: 2.9914 / 2.9804 / 3.0043 V against
3.0069 / 3.0035 / 3.0114 V (15.5 / 23.1 / 7.1 mV, tt / slow / fast). The
block runs put the comparator's trip at 2.966 V at tt; in the whole circuit
it tripped near 2.984 V.

## Attempts

| loop deck | tap against VOUT/ratio, whole cycles | trip at VOUT (tt) | one run |
|---|---|---|---|
| divider, comparator and the clock gate (CMPCLK from its RC), VOUT held 70 mV above the threshold for 12 us, ramps of 1.25 mV a cycle | +0.25 mV at 12 us, falling toward 0 | 2.9664 down, 2.9686 up | 229 s |
| divider and comparator on an inv_1 clock 9.2 ns after CLK falls, 2 us from a tap started at VOUT/ratio, ramps of 2.5 mV a cycle (the bench's deck) | about 0 | 2.9656 down, 2.9675 up | 21 s |
| closed loop: divider, comparator, the kit's and2 and lgcp_1 gating a charge source of one skip pulse (13.6 pC) into 200 pF under 40 uA, 20 us | -0.04 mV in the last 4 us | between 2.9681 and 2.9686 | 128 s |
| the divider alone on the VOUT waveform of an 8 us whole-circuit run at tt (PWL), started from the skip-state tap | -4.0, -2.7, -1.7 mV in the 2nd, 4th, 6th us, settling to about 0 with a 4.7 us time constant | none | 30 s |
| the same with `.options rshunt=1e9` | -4.8, -4.2, -3.8 mV, settling to about -3.0 mV | none | 30 s |

The 8 us whole-circuit run at tt (the model bench's circuit deck with the
tap, VREF and the comparator clock saved) shows the tap 3.08 to 3.14 mV below
VOUT/ratio over each whole microsecond, and VREF's mean within 0.04 mV of
0.6 V. Within a cycle the kickback holds the tap 5.7 mV low while the
comparator clock is high and 1.36 mV low while it is low; VREF sits 1.7 mV
above 0.6 V at the clock edge, as in the block runs. The kickback therefore
moves both inputs alike in the block runs and the whole circuit; what
differs is a DC shift of the tap.

## Cause

The whole-circuit fixture sets `.options rshunt=1e9`: 1 GOhm from every node
to ground, for the core's floating switch gates and wells at the operating
point. It loads every node of the 1.5 MOhm divider, the rhigh models' inner
nodes too. Operating points of the divider alone at 3.0072 V, tt:

| rshunt | tap | ratio |
|---|---|---|
| none | 0.607712 V | 4.94840 |
| 1e12 | 0.607709 V | 4.94842 |
| 1e9 | 0.604707 V | 4.97299 |

A 3.0 mV lower tap raises the regulated level by 4.95 x 3.0 = 15 mV at tt,
the whole of the model's error there. The loop deck ran without the shunts.

## Fix

The loop deck reads RATIO and R_DIV at its operating point without the
shunts (the divider's own ratio, which the divider fault moves), then runs
its trip ramps with `option rshunt=1e9`, as the whole-circuit fixture does.
OFFSET = VREF − mean trip/RATIO then holds the shunts' shift of the tap
together with the comparator's own offset and kickback: -2.88 / -4.05 /
-1.87 mV against 0.50 / 0.50 / 0.00 mV before. The model bench at each
corner (`signoff sim signoff/purepump.toml model --corner C --samples 0` at
commit eb0cf3f) gives vout_error_mv = 1.05 / 0.73 / 1.72 mV.

The shunts belong to the whole-circuit fixture, not to the circuit: every
regulated level that a whole-circuit bench prints sits above what the
divider alone would give, by 0.6 V x (ratio_shunt − ratio) = 15.5 / 22.6 /
9.2 mV (model bench figures 4.9742 / 4.9863 / 4.9633 against 4.9484 /
4.9487 / 4.9479). A shunt of 1e12, as the pulse benches use, moves the tap by
3 uV.
