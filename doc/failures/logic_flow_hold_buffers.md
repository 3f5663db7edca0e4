# Hold buffers and clock buffers in the skip-control netlist

## What failed

The netlist of the first complete flow run held 25 cells, six of them
sg13g2_dlygate4sd3_1 hold buffers (on en_meta to en_sync, above, ready and
its next state, en_sync to the gate, and the READY output). Every cell of the
netlist goes into each whole-circuit ngspice deck, where kit cells are slow.

## Cause

The SDC set 0.2 ns of clock uncertainty on hold as well as setup, and the
flow repaired hold with HOLD_SLACK_MARGIN = 0.1 ns. At the fast library
corner a flop's clock to Q is near 0.1 ns, so every flop-to-flop path with
no gate in it fell short of 0.3 ns and got a 0.55 ns delay cell.

## Attempts

- Hold uncertainty 0.05 ns and HOLD_SLACK_MARGIN = 0.05 ns: no hold buffer,
  19 cells. The sign-off timing with the 5 % derate (logic_flow bench) gives
  hold slack 0.217 ns at slow and 0.063 ns at fast, on en_meta to en_sync.
- The clock tree adds six sg13g2_buf_1: the tree builder splits the clock
  between the clock gate and the five flops, and gives each part a root and
  two leaf buffers. CTS_ARGS of "-repair_clock_nets" alone and of
  "-repair_clock_nets -sink_clustering_enable -sink_clustering_size 8
  -balance_levels" gave the same six buffers.

## Fix

The first attempt. The netlist holds 19 cells and 246 transistors; the six
clock buffers stay, since the stock clock tree step cannot be told to leave
out a tree this small.

## Later

The clock tree went with the power-good READY: the flow now leaves clock
nets of under eight sinks without buffers (doc/failures/logic_netlist_size.md).
