# PMOS junctions forward-biased above their n-wells

## What failed
The stress bench (start-up from a discharged output, EN low from 10 to 24 us,
restart; every corner at vdd = 1.32 V) judges the largest forward bias of any
PMOS drain or source above its n-well against 0.5 V (row nwell_junction,
design review D8). With C2's plate held low until the first gated pulse, the
first cut of the core gave 1.400 V at slow
(`signoff sim signoff/purepump.toml stress --corner slow --at vdd=1.32`).
The worst devices over that run were:

| device | junction | forward bias | time |
|---|---|---|---|
| MP3 | g3 over its well n3 | 1.400 V | 0.136 us |
| MPO | go over its well n4 | 1.260 V | 0.811 us |
| MP1 | g1 over its well n2 | 1.165 V | 24.661 us |
| MP2 | g2 over its well n3 | 1.065 V | 24.186 us |
| MR, MWRB | VOUT over wr | 0.976 V | 3.111 us |
| MO, MWOA | n3 over wo | 0.947 V | 8.661 us |
| MS3, MW3B | n3 over w3 | 0.886 V | 0.061 us |
| MWOB | VOUT over wo | 0.879 V | 10.002 us |

The lowest n region in the substrate was -0.372 V (MN1's drain) and the
largest hv terminal voltage 3.222 V, both met.

## Cause
There are three mechanisms.

1. The gate-control PMOS had their wells on their sources, but their drains
   range over other nodes. g2 and g3 are pulled to n1 in phase 2, and at
   start-up n3 is still 0.8 to 1.2 V below n1. go is pulled to n2 in phase 1,
   and at start-up n4 is still below n2. g1 holds n2's phase-2 level for a few
   hundred picoseconds after P2 falls, until P1 lifts MN1's gate.
2. A cross-coupled selector conducts only when its two inputs differ by more
   than |Vt|, which is 0.75 V at slow and -40 C. When one input steps up by
   1.1 V from a level close to the other (n3 above VOUT on the first pulse of
   a skip burst, n3 above n2 on the first edge after start or restart), the
   well is lifted by the junction alone, and the junction reaches 0.6 to
   0.9 V before the channel takes over.
3. When both inputs of a selector are equal (EN low, or n4 not yet bootstrapped
   above VOUT), neither device conducts and the well floats. The bench's
   1 GOhm shunt on every node then pulls a well of a few tens of fF down at
   about 0.3 V/us, and its junction holds it 0.6 to 0.7 V below the nodes at
   -40 C. Junction leakage does the same on silicon when hot.

## Attempts
The short runs below are the stress deck cut to its first 4 us with EN held
high (start-up and the first skip bursts), run directly in ngspice with the
slow corner's models at vdd = 1.32 V. On the first cut they give 1.400 V, as
the whole run does. Attempts 4 and 7 were run through signoff as well.

| attempt | change | largest forward bias at slow | outcome |
|---|---|---|---|
| 1 | MP1, MP2, MP3 on w3; MPO on a new selector max(n3, n4); 1 pF cmim from w3, wo, wr and the new well to VSS; a clamp diode from VDD to each well | 1.091 V at the first edge, n3 over the new well (short run) | dropped |
| 2 | as 1 without the capacitors and clamps; gate-driven well switches added to every selector (gates g1, g3, go, g2) | 0.824 V (short run), but the g1-gated switch on w3 saw 3.647 V gate to source (limit 3.6) | dropped |
| 3 | as 2 without the g1-gated switch and without the go-gated switches on the new well and wr; wo's go-gated switch 12 um | 0.890 V, MP1 (short run); 0.887 V from a start at VOUT = 0.55 V | dropped |
| 4 | as 3 with MP1 on its own selector w1 = max(n2, g1), and MPO and MR sharing wr = max(n3, n4, VOUT) | 0.925 V (short run); 0.933 V over the whole run (signoff) | led to 7 |
| 5 | as 4 with 0.25 pF on wr | 1.074 V at the first edge (short run) | dropped |
| 6 | wells held at their peak by 0.25 pF on w3, wo and wr, no gate-driven switches | 1.180 V at the first edge (short run), w3 starting at 0 V in the operating point | dropped |
| 7 | as 4 with a second turn-on device for g1, MP1B, gated by P1 | 0.939 V over the whole run (signoff) | best, not carried over (see Status) |

Attempt 4 cost the pulse bench charge. On a well at n2, MP1's drain junction
had pulled g1 down with n2 when P2 falls, a few hundred picoseconds before P1
lifts MN1's gate. On its own well g1 stayed at n2's phase-2 level, MS1 stayed
on as P1 rose, and its reverse charge went from 0.97 to 1.85 pC a pulse at
slow. A 12 um MP1 (1.69 pC) or a 32 um MN1 (1.77 pC) did not mend it. MP1B
(gate P1, source n2, drain g1) takes g1 down with n2 by its channel while P1
is still low, and is off in phase 1 because n2 is then within a threshold of
P1.

Capacitance on a well (attempts 1, 5 and 6) stops the drift under the shunt
and holds the well up through the gap between P2 falling and P1 rising, but
every well must rise by 1.1 to 1.2 V within the 1 ns plate edge at the first
pulse. A 4 um selector carries 0.1 to 0.2 mA there, so a well above about
0.1 pF is lifted by its junction.

## Figures of attempts 4 and 7
Stress bench at vdd = 1.32 V (`signoff sim signoff/purepump.toml stress
--corner CORNER --at vdd=1.32`):

| corner and row | first cut | attempt 4 | attempt 7 |
|---|---|---|---|
| slow, nwell_junction | 1.400 V | 0.933 V | 0.939 V |
| tt, nwell_junction | 1.387 V | 0.906 V | 0.906 V |
| fast, nwell_junction | 1.257 V | not run | 0.760 V |
| slow, substrate_junction | -0.372 V | -0.256 V | -0.257 V |
| tt, substrate_junction | -0.376 V | -0.244 V | -0.193 V |
| fast, substrate_junction | -0.358 V | not run | -0.489 V |
| slow, hv_stress | 3.222 V | 3.069 V | 3.167 V |
| tt, hv_stress | 3.250 V | 3.162 V | 3.160 V |
| fast, hv_stress | 3.333 V | not run | 3.145 V |

At fast, attempt 7 takes g1 (MN1's drain) to -0.489 V at 0.036 us, on the
first plate edge, against -0.358 V before (the row's limit is -0.5 V). This
margin of 11 mV has not been looked into.

Pulse bench at slow (`signoff sim signoff/purepump.toml pulse --corner slow`)
and start-up at slow (`signoff sim signoff/purepump.toml startup --corner
slow`):

| figure | first cut | attempt 4 | MP1 back on n2 | attempt 7 |
|---|---|---|---|---|
| q_out_pc | 5.36 pC | 4.87 pC | 5.31 pC | 5.64 pC |
| q_rev_ms1_pc | 0.97 pC | 1.85 pC | 0.90 pC | 0.09 pC |
| q_rev_mo_pct | 11.80 % | 6.27 % | 5.38 % | 4.84 % |
| t_start_us | 6.07 us | 7.91 us | 8.26 us | 11.37 us |
| vout_settled_v | 3.016 V | 3.016 V | 3.017 V | 3.020 V |
| stress, nwell_junction | 1.400 V | 0.933 V | 1.183 V | 0.939 V |

With attempt 7 the largest forward bias at slow is 0.924 V in the start-up
window (0 to 10 us, n3 over wo at 1.861 us), 0.771 V while EN is low (10 to
24 us, n3 over wr as the wells float) and 0.939 V at the restart (n3 over w3
on the first plate edge at 24.011 us).

## Status
Open. The attempts 1 to 7 ran on the core as it stood before the start-up
change of doc/failures/pump_core_slow_start.md (MS1 and MS2 alone in
isolated p-wells, 40 um switches), and attempt 7 was not carried into the
core that replaced it: that core changed MS3's gate drive and every switch
size, and the eight added selector devices would have had to be designed,
drawn and run again around it. The core as it stands keeps the first cut's
selectors, with C2's plate held low until the first gated pulse (nov_gen),
and its figures on the drawn core are those of the README's CI run.

On the earlier core, attempt 7 stopped the gate-control devices from
forward-biasing their drains (MP3 1.400,
MPO 1.260, MP1 1.165, MP2 1.065 V before), and the reverse charge through MO
met its own 10 % row at slow. Three kinds of attempt (wells that follow
their nodes, well capacitance, gate-driven switches) leave the selector wells
0.9 V under their inputs at slow, at the first plate edge after a start or a
restart and while EN is low. That change also slowed the start-up at slow
from 6.07 to 11.37 us (within the 20 us row), which was not explained,
and left 11 mV of margin on the substrate row at fast. The
next candidates are a start-up sequence that lets the first edges after EN
rise be small (plates ramped over several cycles) and a DC path for each
well while EN is low.
