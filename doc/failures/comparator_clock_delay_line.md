# Comparator clock from a chain of 24 delay cells

## What failed

The first clock_gate made the comparator's clock with 24 sg13g2_dlygate4sd3_1
cells (about 9 ns at tt). The first whole-circuit start-up run at tt did not
finish 30 us of simulated time within its 10 minutes. A profile of 100 ns of
that deck (ngspice `rusage everything`) spent 21.9 s of 24.3 s loading device
models, 9 ms a time point. The chain also drew about 22 uW at tt in the nov
bench, half of the 40 uW idle-power limit.

## Cause

The chain held about 190 of the circuit's 350 transistors, each switching
every cycle, so it set both the matrix load time and much of the logic power.

## Fix

An RC delay in clock_gate: an inv_1 drives 80 kOhm of rhigh into 150 fF of
cmim, and two inverters square the ramp. The same 100 ns profile then took
3.9 s. The nov bench (`signoff sim signoff/purepump.toml nov`) gives
cmp_delay_ns = 8.5 / 11.1 / 6.3 at tt / slow / fast; the fast corner is under
the planned 8 to 10 ns (design review D12, still open there), since rhigh
falls by about a fifth at 125 C.
