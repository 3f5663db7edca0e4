# Pump core too weak at low output voltage at slow

## What failed

The whole-circuit start-up run at slow (`signoff sim signoff/purepump.toml
startup`, first cut of the core) never left the clamp level: VOUT stayed at
0.27 V for 20 us while the clock ran (400 gated pulses), against 2.85 V
within 20 us in the specification. At tt the same run reached 2.85 V in
11.4 us.

## Cause

A core-alone bench with VOUT held by a source (20 MHz plates through 30 Ohm,
mean current over the third microsecond) gave, at slow, 31 / 26 / 30 / 46 /
94 / 150 uA at VOUT = 0.3 / 0.6 / 1.0 / 1.5 / 2.0 / 2.5 V: under the 40 uA
load below about 1.4 V. At VOUT = 0.6 V the node levels at the end of each
phase showed every switch near its threshold: n1 reached only 0.64 V of
1.08 V through MS1 (gate drive 0.95 V), n2 stayed 1.0 V under n1 through MS2
(gate drive 0.85 V), n3 1.1 V under n2 through MS3, and MO dropped 0.87 V.
An NCP-2 switch takes its drive from the next stage's swing; with the output
held low by the load the swings collapse to about 1 V, and the hv devices'
threshold at slow and -40 C is 0.72 to 0.76 V, so the core settles where no
switch turns fully on.

## Attempts

1. MO's gate inverter on a rail nt = max(n4, VOUT) by a selector, so that MO
   stays off in phase 2 while n4 is still low. At tt the core's current at
   VOUT = 1.5 / 2.0 V rose from 68 / 86 to 94 / 162 uA, but the pulse bench
   gave 19.8 % reverse charge through MO at slow (6.1 % before): go rises
   through the selector's 4 um device. Not kept.
2. All switches twice as wide (MS1, MS2, MS3 40 um, MO 80 um): 43 to 166 uA
   at slow from 0.3 to 2.5 V, but 18.0 % reverse charge through MO at slow.
3. As 2, with MO's turn-off device, C4 and the refill device doubled:
   13.6 % at slow; with MO at 60 um instead (kept): 9.1 % at slow, and
   45 / 45 / 50 / 75 / 86 / 177 uA at slow from 0.3 to 2.5 V. The charge per
   pulse into 3.0 V fell from 7.47 to 6.51 pC at slow and 12.2 to 11.6 pC at
   tt, and the open-circuit level from 3.85 to 3.61 V at slow, by the wider
   devices' junction and gate charge.

## Status

Open. The kept sizes lift the core's current above the load at every VOUT at
slow, but by only 5 to 10 uA below 1 V, which cannot bring 200 pF to 2.85 V
in 20 us. The next steps are the isolated NMOS of design review D4 (no body
effect at the switches) or a start-up drive for the switch gates.
