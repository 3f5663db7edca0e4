# Pump core too weak at low output voltage at slow

## What failed

The whole-circuit start-up run at slow (`signoff sim signoff/purepump.toml
startup --corner slow`, first cut of the core) never reached 2.85 V: VOUT
was 0.89 V after 20 us at 40 uA in the CI run of the first cut, against
2.85 V within 20 us in the specification. At tt the same run reached
2.85 V in 5.97 us.

## Cause

An NCP-2 switch takes its drive from the next stage's swing. With the
output held low by the load, every swing collapses to about one stage step
(0.87 V at slow), and the hv devices' threshold at slow and -40 C is 0.72 to
0.76 V, plus body effect on the NMOS switches. The core then settles where
no switch turns fully on. The core_iv bench (core under its plate drivers,
output held by a source) gave at slow 49 / 46 / 56 / 51 / 89 / 176 / 178 /
152 uA at VOUT = 0.3 / 0.6 / 1.0 / 1.5 / 2.0 / 2.5 / 2.85 / 3.0 V, least
46 uA, with the first cut's 40 um switches and 60 um MO
(`signoff sim signoff/purepump.toml core_iv --corner slow`, mean over 2 to
3 us). Below 1.5 V the core barely exceeds the 40 uA load.

Node levels at VOUT = 0.6 V with MS1 and MS2 already isolated showed where
the charge stops: MS3 kept 1.1 V between n2 and n3 in phase 2, because its
gate was pulled only to n1, one stage step (0.93 V) below its source, and
the hv PMOS gives 1.7 uA/um there at slow (hv_pmos.csv). The large drop
left MO with only 0.63 to 0.75 V of drive in phase 1.

## Attempts

Figures of the core alone at slow come from core_iv's circuit (plate
drivers, clock gate and core at each held VOUT, mean over 20 clock cycles
after 2 us), run on a subset of the levels. Pulse figures are
`signoff sim signoff/purepump.toml pulse --corner slow` (charge per pulse
into 3.0 V and reverse charge through MO; the device-current figures of
MS1 to MS3 from the deck now named pulse_devices).

1. MO's gate inverter on a rail max(n4, VOUT). At tt the core's current at
   VOUT = 1.5 / 2.0 V rose from 68 / 86 to 94 / 162 uA, but the pulse bench
   gave 19.8 % reverse charge through MO at slow. Not kept.
2. All switches twice as wide (MS1, MS2, MS3 40 um, MO 80 um): 43 to
   166 uA at slow from 0.3 to 2.5 V, 18.0 % reverse charge through MO.
3. As 2 with MO at 60 um and a stronger turn-off (first cut): 9.8 % at
   slow, core_iv least 46 uA. Widening was spent.
4. MS1 in a p-well on VDD and MS2 on n1 (design review D13): 68 / 85 /
   204 uA at 0.3 / 0.6 / 1.0 V, 0.6 V not settled after 2 us. With MN2 and
   MN3 on n1 and MNO on n2 as well: 66 / 87 / 211 uA. The weak point moved
   to stage 3.
5. As 4 with the start-up diodes MD1 to MD3 at 20 um: 71 / 64 / 162 uA,
   lower. Not kept.
6. As 4 (switches only) with MN3 pulling MS3's gate to the P1 plate, gated
   by P2: 325 / 311 / 273 uA. But the pulse bench gave 3.09 pC a pulse
   (first cut 6.39), 17.4 % reverse charge through MO, and 3.72 pC back
   through MS3 (0.94): with its gate at 0 V MS3 conducts backwards hard at
   the rising clock edge, until MP3 lifts the gate. Without the isolated
   wells the same MN3 gave 4.65 pC and 12.2 %; with MS1 alone isolated,
   4.27 pC and 13.4 %.
7. As 6 with MS1, MS2, MS3 at 20 um and MN2 in the n1 well: 236 / 264 /
   268 / 261 uA at 0.3 / 0.6 / 1.0 / 2.0 V, 6.18 pC and 10.1 %. With MO at
   40 um and MNO in a p-well on n2: 6.35 pC and 4.0 %, whole-circuit
   start-up at slow 3.36 us, but the regulation bench at fast and 40 uA gave
   40.7 % efficiency against 40.9 % for the first cut.
8. As 7 with the switches at 12 um and then 8 um, and the gate-control
   devices scaled to them (MN1 6 um, MN2 8 um, MP3 16 um): kept.

## Fix

The kept core has MS1 in an isolated p-well on VDD, MS2 and MN2 in one on
n1 and MNO in one on n2, each with its deep n-well on the same node. MN3
pulls MS3's gate to P1 while P2 is high, so MS3 gets n2 (2.0 V at start-up,
2.4 V in regulation at slow) of gate drive instead of one stage step. The
switches are 8 um and MO 40 um: the narrow switches carry less reverse
charge and gate charge, so the charge per pulse and the efficiency rose
above the first cut's.

Two faults of the new gate drive were found in the whole circuit and
mended. With MS3's gate (g3) pulled to ground, g3 reaches n3, up to 3.68 V
at fast in the stress run, and MN3 saw 3.63 V gate to drain (limit 3.6 V);
a cascode MN3C with its gate on VDD now takes that. P2's falling edge
coupled g3 0.43 to 0.51 V below ground every cycle, so MN3 and MN3C sit in a
fourth isolated p-well, on P1.

| figure | run | first cut | kept |
|---|---|---|---|
| core_iv least current, slow | core_iv --corner slow | 46.0 uA | 130.0 uA |
| core_iv at 0.3 / 0.6 / 1.0 / 1.5 V, slow | same | 49 / 46 / 56 / 51 uA | 130 / 161 / 190 / 198 uA |
| core_iv at 2.0 / 2.5 / 2.85 / 3.0 V, slow | same | 89 / 176 / 178 / 152 uA | 181 / 192 / 166 / 149 uA |
| start-up to 2.85 V at 40 uA, slow | startup --corner slow | not reached (0.89 V) | 4.62 us |
| settled mean after start-up, slow | same | | 3.014 V |
| charge per pulse into 3.0 V, slow | pulse --corner slow | 6.39 pC | 7.55 pC |
| reverse charge through MO, slow | same | 9.80 % | 3.40 % |
| efficiency at 40 uA, fast | regulation --corner fast --at iload=40u | 40.9 % | 43.4 % |

The first cut's figures are from the CI run of its commit and from
core_iv on its netlist; the kept core's are single `signoff sim` runs of
the final netlist, listed at each corner below.

## Isolated wells and the substrate

The isolbox is not in the schematic, because Magic cannot extract it, and
with the deep n-well on the p-well's node its p-well junction has no bias.
`make isolbox` adds the kit's isolbox at each well (sized from the devices
in it until the core is drawn) and runs the whole circuit through a cold
start, EN low at 10 us and a restart at 24 us, at tt, slow and fast. A deep
n-well is forward-biased to the substrate only if its node goes below VSS.

The first run at tt, before nov_gen's change, found n2 at -0.53 V and n1 at
-0.14 V on the first cycles after the cold start (61 and 86 ns): the idle
pump rested with P2 high and n2 at the clamp level VDD - Vt, so the first
gated edge took n2 a stage step below ground (design review D8). nov_gen
now holds P2 low while ENQ is low, as it holds P4, and the same run gave
n1 at least 0.42 V and n2 at least 0.44 V. The figures of the kept core
follow.


| deep n-well node, least voltage over the run (V) | tt | slow | fast |
|---|---|---|---|
| VDD (MS1) | 1.200 | 1.080 | 1.320 |
| n1 (MS2, MN2) | 0.416 | 0.281 | 0.481 |
| n2 (MNO) | 0.443 | 0.379 | 0.567 |
| P1 (MN3, MN3C) | -0.010 | -0.018 | -0.009 |

The P1 plate rings at most 18 mV below ground at its driver's edges, far
below any junction's turn-on. The substrate current of the boxes peaks at
0.43 to 0.73 mA either way, the displacement current of the deep n-well
junctions as the wells swing (figure isub_peak_ua).

## Figures of the kept core at each corner

Each figure is one `signoff sim signoff/purepump.toml BENCH --corner C`
run of the kept netlists (regulation with `--at iload=40u --samples 0`,
stress with `--at vdd=1.32`).

| figure | tt | slow | fast |
|---|---|---|---|
| core_iv least current, 0.3 to 2.85 V (uA) | 217.8 | 130.0 | 294.3 |
| start-up to 2.85 V at 40 uA (us) | 2.96 | 4.62 | 2.22 |
| settled mean after start-up (V) | 3.015 | 3.014 | 3.014 |
| charge per pulse into 3.0 V (pC) | 12.13 | 7.55 | 16.72 |
| q_rev_mo_pct, at the port (%) | 1.27 | 3.40 | 0.53 |
| regulation at 40 uA: mean (V) | | 2.985 | 3.007 |
| regulation at 40 uA: ripple (mV) | | 54.3 | 101.7 |
| regulation at 40 uA: efficiency (%) | | 55.4 | 43.4 |
| largest hv device voltage at 1.32 V (V) | | | 3.111 |

## Status

Fixed on the schematic: the start-up row holds at every corner with
4.62 us the slowest. The drawn core must give MS1, MS2 with MN2, MNO, and
MN3 with MN3C their own isolated p-wells on VDD, n1, n2 and P1, each with
its deep n-well and n-well ring on the same node, and must label n1, n2,
n3 and n4, which the pulse bench probes.
