# MS1 conducted backwards through phase 1

## What failed
In the pulse bench at slow, with MN1 wired as in plain NCP-2 (gate n1, source VDD), the core delivered 1.6 pC a pulse into 3.0 V. MS1 carried 5.8 pC back from n1 into VDD, and its gate g1 stayed near 2.3 V for all of phase 1.

## Cause
In regulation, n1 rises only 0.6 to 0.9 V above VDD in phase 1. MN1's Vgs is then below its threshold, which is about 1.1 V at slow with the body at VSS. MN1 never turned on, so g1 floated at the phase-2 level of n2 and MS1 stayed on with n1 as its drain. Stage 1 is the only stage where this happens, because n0 is the DC supply and does not swing against n1.

## Fix
MN1 now pulls g1 to VSS, and its gate is the plate P1. It has the full VDD of drive with no body effect. MP1 is unchanged and still lifts g1 to n2 in phase 2. At slow the reverse charge of MS1 fell to 0.10 pC a pulse (`q_rev_ms1_pc`).
