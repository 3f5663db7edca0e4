# Gated clock output without a timing check

## What failed

The first sign-off timing of the routed skip-control logic (OpenSTA, one
library corner a session) reported the GCLK port as an unconstrained
endpoint, so the logic_flow bench stopped without a figure.

## Cause

GCLK is the gated pump clock, which leaves the logic for the plate generator.
It had no output delay, and a clock reaching a port is not checked without
one. A generated clock on the port, tried in its place, left the port
unconstrained.

## Fix

GCLK and ENQ share one output delay from the falling edge of CLK (20 ns
before it), so both must settle within 5 ns of the rising edge that starts
a gated pulse, before CLK falls and the comparator is clocked. The bench
then gives setup slack 3.982 ns at slow and 4.459 ns at fast.
