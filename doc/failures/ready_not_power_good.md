# READY sticky and unknown at power-up

## What failed

READY was set after two decisions in a row above threshold and cleared only
by EN low (design review L1, L2). With EN high from power-up, READY and the
synchroniser came up in any state and held it: the review saw READY at
1.08 V (VDD) at t = 0 in a slow-corner block deck with VOUT at 0 V, and
unknown in Icarus until VOUT reached 2.963 V. Under a 400 uA overload for
5 us, VOUT fell to 2.129 V and READY stayed high.

## Cause

READY had a set condition and no clear condition while EN was high, so it
meant "reached the threshold once", not "in regulation".

## Attempts

- A 2-bit count of the decisions against READY, shared by the set run (2)
  and the clear run (4), with READY: 3 flops, 264 transistors in a Yosys run
  of the whole block. From any state it clears READY within four decisions
  below, but an unknown state never becomes known in simulation: with PUMP
  high every cycle, each count bit depends on the unknown ones.
- Thermometer runs: ABOVE (the last decision was above), BELOW[1] and
  BELOW[2] (the last two and three were below), and READY: 4 flops,
  278 transistors after the flow. Each bit follows from PUMP and the bit
  before it, so four decisions below make READY low from any state, and from
  unknown ones in RTL and gate-level simulation alike.

## Fix

The second attempt. READY is set by two decisions above and cleared by four
below; the synchronised EN clears the four flops, so they leave reset on a
clock edge. logic_bench (RTL and the routed netlist): with EN high from
t = 0 and READY unknown or forced high, READY is low from 210 ns (VOUT
0.955 V); in the 400 uA overload READY falls 198 / 148 / 229 ns after the
step at the tt / slow / fast model parameters and rises 0.647 / 1.397 /
0.229 us after the load falls back. The longest run below threshold with
READY high, from 0 to 50 uA, is one decision at all three.
