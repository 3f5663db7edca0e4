# Reverse charge at the plate edges

## What failed
After the MS1 fix, with all plate edges at the same time and 12 um symmetric gate drivers, the pulse bench at slow printed `q_out_pc` = 5.3. The reverse charges were 1.7 pC through MO, 0.9 pC through MS2 and 1.1 pC through MS3, against 7.2 pC forward through MO.

## Cause
Each switch gate is driven by an inverter whose input is a pump node. The inverter flips only after its input has moved by about one hv threshold, which at 1.08 V and -40 C is most of the 1.5 ns plate edge. Until then the switch still conducts, and its node has already moved the wrong way. The first 4 um drivers needed several ns to slew the gates of 40 to 60 um switches, and at 12 um the window was still about 1 ns.

## Fix
Three changes, each checked in the pulse bench at slow:
- The turn-off device of each gate driver is wide (MN2, MP3 and MPO at 24 um) and the turn-on device narrow (4 to 6 um), so each switch stops conducting early in an edge.
- The switches were narrowed (MS1, MS2 and MS3 to 20 um, MO to 40 um). The skip-mode idle leaves time for the transfer to settle, and the reverse current scales with width.
- P2 and P4 move 0.5 ns before P1 and P3 at both clock edges. Of the 32 orders tried, with every edge of a transition within 0.5 ns, this one gave the least total reverse charge.

With the flying capacitors at 24.6 pF, the slow figures became 7.41 pC forward into VOUT and 0.52 pC back through MO (6.5 % of forward).
