# Whole-circuit runs stopping with "timestep too small"

## What failed

With ngspice's default relative tolerance (reltol = 1e-3), whole-circuit
runs stopped at random points with "Timestep too small ... timestep =
2.5e-22: trouble with node ..." naming clk, vref, vdd or a node inside a kit
cell. Gear and trapezoidal integration both did; so did a 1 GOhm shunt on
every node, itl4 = 50 and gmin = 1e-11. In the 35 regulation runs at tt of
2026-12-23 (three loads and 16 seeds at 0 and 40 uA, trapezoidal, abstol
1e-10, vntol 1e-5), 6 stopped this way; the stress run at tt stopped at
26.5 us.

## Cause

The failing points lay within a nanosecond of a clock edge or of the
comparator's evaluation, and the time points there were 0.2 ns apart, the
bench's largest step: in the run of seed 11 at 40 uA the comparator's
internal nodes jumped from 1.23 V to 1.54 V and back to 0.55 V over three
such steps as its clock rose, and no smaller step converged from there. At
reltol = 1e-3 the step control lets the lv logic's fast edges be taken in
steps of the bench's largest size.

## Fix

reltol = 1e-4 for every simulation ([spice] options of the sign-off
configuration), with abstol = 1e-10 and vntol = 1e-5. The same 16 seeds at
40 uA then all finished, with trapezoidal (kept) and with gear integration,
as did the stress run at tt with either. Each run costs about twice as many
time points.

The core_iv bench, eight cores with their plate drivers in one matrix,
stopped the same way at fast (1.7 us, at a clock buffer's input) with
trapezoidal integration. It uses gear integration: the same deck with gear,
and with trapezoidal at a 0.1 ns largest step, gave least currents of 294.3
and 294.4 uA.

## Regulation under mismatch on the drawn core

In a CI run on the drawn core before commit d092e9c (2026-12-24), one
of the 32 mismatch runs of the regulation bench (tt, 40 uA, sample 9)
stopped at 1.89 us with "timestep too small" at the VREF node under the
trapezoidal rule, and the start-up and core_iv runs passed their 10-minute
limits. The regulation deck now sets Gear integration, the long benches
have 20 to 30 minutes, and the CI run of commit f119c69 finished all 32
mismatch runs and every corner.

## A larger largest step

To cut CI time, the regulation bench was run with a largest step of
0.5 ns and 1 ns in place of 0.2 ns (tt, 40 uA and no load, 2026-12-24).
At 0.5 ns the figures agreed within 0.1 mV and the runs took 15 % less
time; at 1 ns and 2 ns they stopped with "timestep too small" at VREF. A
40 us no-load run at fast with 0.5 ns then stopped the same way at
17.6 us, at a rising edge of the comparator clock, which comes from the
RC delay and its inverters rather than from a source with breakpoints, so
the solver reaches it with whole large steps. Every whole-circuit bench
keeps the 0.2 ns largest step.
