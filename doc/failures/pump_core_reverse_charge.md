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

## Measured at the port
Once the core is drawn its devices are renumbered, so the pulse bench takes
the reverse charge through MO from the output port: the port current split
by sign over the measured pulse. MR refills n4 from VOUT only while MO's
gate is low, in phase 1, so its charge falls inside the forward part. The
device-current deck stays as the bench pulse_devices, for the schematic
only, with MS1 to MS3 and MR. Both on the kept core (`signoff sim
signoff/purepump.toml pulse` and `pulse_devices`, each corner):

| figure | tt | slow | fast |
|---|---|---|---|
| forward charge, port (pC) | 12.32 | 7.84 | 16.86 |
| forward charge through MO, device (pC) | 12.42 | 7.95 | 16.93 |
| MR's refill, device (pC) | 0.29 | 0.29 | 0.33 |
| reverse charge, port (pC) | 0.155 | 0.265 | 0.090 |
| reverse charge through MO, device (pC) | 0.143 | 0.269 | 0.037 |
| q_rev_mo_pct, port | 1.26 | 3.38 | 0.53 |
| q_rev_mo_pct, device | 1.15 | 3.39 | 0.22 |

The port figure is at least the device figure at every corner, so the row
stays on the safe side. A sign split of the VDD port's current was tried
for MS1 and rejected: it gave 3.5 pC at slow against 0.17 pC through MS1,
because the junction and gate capacitances on VDD move charge both ways
every cycle. MS1 to MS3's reverse charges are printed by pulse_devices only.
