# Size of the skip-control netlist

## What failed

The flow's netlist joins every whole-circuit ngspice deck. Its first form,
19 cells and 246 transistors (six of them clock tree buffers, two tie cells),
took a block deck from 0.645 to 1.56 ms an iteration (design review L3).
READY as a power-good adds two flops.

## Cause

The stock clock tree step built a root and two leaf buffers for the clock
gate and for the flops, on a net of under eight sinks; the constant D of
the first synchroniser flop and of ENQ became tie cells.

## Attempts

Transistors counted from the kit's cell SPICE (flow/transistors.py); timing
is the logic_flow bench's (5 % derate).

| netlist | cells | transistors | setup slow / fast, ns | hold slow / fast, ns |
|---|---|---|---|---|
| first form, READY without a clear run (commit cd0844e) | 19 | 246 | 3.982 / 4.459 | 0.217 / 0.063 |
| power-good READY, ENQ as an sg13g2_dlhrq_1 latch, no clock tree | 18 | 286 | 0.000 / 0.000 | 0.236 / 0.070 |
| as above, ENQ a flop with EN as its D | 15 | 278 | 4.007 / 4.470 | 0.229 / 0.069 |
| as above, Yosys ABC area script (ABC_AREA = 1) | 20 | 284 | 4.009 / 4.470 | 0.237 / 0.071 |

- The latch (20 transistors against the flop's 32) brought two
  dlygate4sd3_1 on EN: EN's release, timed from CLK falling, reached the
  latch's clear at the edge where GCLK closes it (removal). Its time
  borrowing also set the worst setup slack to zero, and the placer then
  buffered EN_SYNC.
- The area script mapped to more, larger cells (inv_4, inv_8, nand2_2).

## Fix

The third row. set_cts_config -skip_nets in the flow's PRE_CTS_TCL leaves
the clock net (six flops and the clock gate) and GCLK (one flop) without a
tree; the SDC drives the clock from an sg13g2_buf_1, as in the clock gate
block. EN is the D of the first synchroniser flop and of ENQ, which it
clears while low, so no tie cell is left. Seven flops (224 transistors) and
the clock gate (20) are the function; the gates are 34.
