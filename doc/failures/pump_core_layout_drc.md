# First DRC run of the drawn core

## What failed
The first GDS from layout/pump_core.py matched the schematic at once, but the
kit's deck (`signoff run signoff/pump_core.toml --only drc`) found two rules:
- NW.e1, 44 markers: the n-well enclosure of a well tie in thick oxide must be
  0.62 um. The n-well tie rings of the PMOS wells had 0.5 um, and the isolbox
  ring, which the kit's PCell draws with 0.24 um, sat under one ThickGateOx
  rectangle that covered the whole device row.
- V4.b1, 345 markers: a Via4 array of more than 3 by 3 cuts needs 0.29 um
  spaces, and the track landings had 0.22 um.

## Fix
- The PMOS wells enclose their tie ring by 0.7 um.
- ThickGateOx is drawn a group at a time. Inside an isolbox it stops 0.1 um
  inside the ring (0.34 um from the ring's Activ, above TGO.b), so the ring's
  tie keeps the thin-oxide rule.
- Every Via1 to Via4 array is drawn with 0.29 um spaces.

The second run gave no marker, and LVS still matched.
