# Charge per pulse below 9 pC at slow

## What failed
The plan expects about 9 pC a skip pulse into 3.0 V at slow. The pulse bench printed `q_out_pc` = 7.41 at slow (12.2 at tt, 17.1 at fast).

## Cause
The open-circuit level is 0.36 V below the ideal level at every corner (`voc_v` = 3.83 V against `voc_formula_v` = 4.19 V at slow). The formula counts only the 1 pF wire load. In the core, each cycle also moves charge from higher nodes to lower ones as the switch gates are charged and discharged (g1 to VSS, g2 and g3 to n1, and MO's gate to n2, refilled from VOUT), and some charge flows back at each edge (about 1.6 pC in total at slow). The effective C/(C+Cs) is 0.85 to 0.87 (`ratio_eff`), not 0.96.

## Status
Open. At 7.4 pC a pulse and 20 MHz, the core still supplies well over 40 uA at slow. The start-up and regulation benches at slow are what show whether this is enough. If the margin is short, the next steps are smaller gate drivers (less gate charge a cycle) or flying capacitors made larger within area.

With the wider switches of doc/failures/pump_core_slow_start.md, the CI run
of 2026-12-24 gives q_out_pc = 11.5 / 6.39 / 17.1 pC and voc_v = 4.02 /
3.60 / 4.50 V at tt / slow / fast, and the whole circuit holds 2.98 V at
slow and 50 uA (load_50u_stretch).
