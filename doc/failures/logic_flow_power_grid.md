# Stock power grid in the skip-control core

## What failed

The first run of the stock flow on the skip-control logic (a 35 um square
core in a 70 um die, 341 um2 of cells) stopped in the power grid step with
PDN-0185: the platform's grid asks for TopMetal1 straps of 2.2 um on a
75.6 um pitch at a 13.6 um offset, 40 um in all, and the core is 34.56 um
wide.

## Cause

The platform's grid is drawn for cores of several hundred microns. Its
straps cannot be placed in a core narrower than their offset and pitch.

## Fix

flow/pdn.tcl keeps the platform's ring (TopMetal1 and TopMetal2, 5 um wide,
4.5 um from the core) and its Metal1 rails on every row, extended to the ring,
and leaves out the straps. The rails reach the ring through the Metal1 to
TopMetal1 stack at both ends of each row. `make logic` then ran to the end in
98 s with no route violation.
