# Reverse charge with the switches on input-side p-wells

## What failed
With MS1 and MS2 on isolated p-wells tied to VDD and n1 (design review D13)
and the wire-load capacitors removed, the pulse bench on the schematic
(`signoff sim signoff/pump_core.toml pulse --corner slow --schematic`) printed
`q_rev_mo_pct` = 11.80 against the 10 % limit of mo_reverse_charge. MS2's
reverse charge was 3.60 pC against 6.28 pC forward through MO. At tt the row
gave 3.64 %.

## Cause
Without body effect MS2 turns off later in each plate edge, as design review
D13 foresaw (13.5 % there, with the wire loads still in).

## Fix
None yet in the core. The drawn core keeps every size in the table at the top
of layout/pump_core.py, so a resized switch needs only that table and the
netlist changed; the row stands in signoff/pending until it is met.

## Status

Fixed by the core of doc/failures/pump_core_slow_start.md (8 um switches, MS3's gate on the P1 plate, MO 40 um): mo_reverse_charge on the drawn core is 1.05 / 2.44 / 0.43 % at tt / slow / fast in the CI run of commit f119c69.
