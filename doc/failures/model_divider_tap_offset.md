# Model reads the regulated level 7 to 23 mV low

## What is seen

The model bench at each corner gives the model's mean output at 40 uA
below the transistors' (model_agreement is met, at most 40 mV). In the
model the comparator trips where the block runs put the trip, about
2.967 V at tt; in the whole circuit it trips at about 2.984 V.

A single run of the model bench's whole-circuit deck at tt for 12 us, with
the tap, VREF, the decision and the comparator clock saved, gives the reason
at the tap. At each comparator clock edge the tap sits 1.3 mV below
VOUT/ratio, and over whole cycles 3.1 mV below (3.08 to 3.16 mV in each
microsecond from 1 to 12 us, so it is settled, not left over from the
skip-state .ic). VREF is 1.7 mV above 0.6 V at the edge in both the whole
circuit and the block runs, from the comparator's kickback through 10 kOhm.
With the tap 3.1 mV low the trip rises by about 4.95 x 3.1 = 15 mV at VOUT.

## Attempts

| loop deck | tap against VOUT/ratio, whole cycles | trip at VOUT (tt) | one run |
|---|---|---|---|
| divider, comparator and the clock gate (CMPCLK from its RC), VOUT held 70 mV above the threshold for 12 us, ramps of 1.25 mV a cycle | +0.25 mV at 12 us, falling toward 0 | 2.9664 down, 2.9686 up | 229 s |
| divider and comparator on an inv_1 clock 9.2 ns after CLK falls, 2 us from a tap started at VOUT/ratio, ramps of 2.5 mV a cycle (the bench's deck) | about 0 | 2.9656 down, 2.9675 up | 21 s |
| closed loop: divider, comparator, the kit's and2 and lgcp_1 gating a charge source of one skip pulse (13.6 pC) into 200 pF under 40 uA, 20 us | -0.04 mV in the last 4 us | between 2.9681 and 2.9686 | 128 s |

The closed loop sees the overdrive and the kickback of regulation and still
regulates at a mean of 2.9905 V, as the model does (2.991 V), so neither the
overdrive nor the settling of the tap explains the whole circuit's
2.984 V trip. What differs between the closed loop and the whole circuit is
the pump itself (its plate edges and VOUT's spikes through the divider's
speed-up pair) and the comparator clock's shape.

The planted fault divider_unit_length raises the ratio by 0.62 %, and the
model's mean by 19.7 mV at tt, as the ratio says, but the transistors' by
only 6.3 mV (model bench at tt on a patched copy), so the whole circuit's
tap offset changes with the divider as well.

## Status

Open. The model bench keeps the block-run trip, which is what the
specification asks for (offset from block simulations), and the difference
stands in the agreement figure. The cause at the whole circuit's tap is not
found yet.
