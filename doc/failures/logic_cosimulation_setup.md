# Co-simulated skip-control logic: setup failures

## What failed

Moving the skip-control logic of the whole-circuit decks from kit cells to
the flow's routed netlist in Icarus (d_cosim; design note "Skip-control
logic in the whole-circuit runs")
met these failures before its runs finished.

| failure | cause | fix |
|---|---|---|
| clock_gate, a listed cell, would have reached ngspice with both logic instances, `xlogic` twice | signoff writes a listed cell's subcircuit again with its dot cards first and its devices after (a run folder's netlists/clock_gate.schematic.spice), so the `.if` / `.else` / `.endif` around the two `xlogic` lines would stand above both | clock_gate is no longer a listed cell: the decks include netlist/clock_gate.sp, and signoff keeps a deck's own subcircuits as written |
| the no-load deck stopped with ".ic syntax error" after "IC on non-existent node" warnings | the register lines of the skip-mode .ic name the kit flip-flops' latch nodes, which are not in the circuit when the logic is co-simulated | those lines moved into bench/skip_registers.inc, which only the decks with kit-cell logic include (regulation under `.if (logic_kit)`) |
| the model bench's block decks (kit cells) stopped with "unknown subckt ... skip_ctrl_cosim" | ngspice expands the subcircuit instance of the `.if` branch that it leaves out as well, so that subcircuit must be defined; the decks that only ran kit cells did not include it | every deck that includes clock_gate includes netlist/skip_ctrl_cosim.sp and sets both `logic_kit` and `logic_skip`; the model bench's cell lists name the kit cells of both |
| at fast the co-simulated no-load and 40 uA runs gave p_clock_uw of -51 and -53 uW, the means and ripple still right | READY's output bridge had its levels swapped (high 0 V, low VDD) to start high in the operating point; the dac_bridge ramps towards its high level from below only, so once READY fell its output ramped on, past 30 kV at 2.5 us, and the buf_1 behind it fed the supply | the bridge keeps 0 V and VDD, and its inputs invert ENQ and READY (`~`) where the skip state starts them high |
| in a trial READY fell at the first falling clock edge after PUMP rose, not at the fourth rising one, and went to the bridge's middle level | the input bridge reads a level between its thresholds (0.49 and 0.51 VDD) as unknown; a kit flip-flop (UDP ihp_dff_r) whose clock passes through an unknown with D unlike Q turns unknown, on a falling edge too, until the next rising edge | the top passes each input on at its last known level |
| d_cosim warned "mismatched XSPICE/co-simulator output counts: 3/1" (0/0 in a trial), and GCLK pulsed at the first clock edge with PUMP low | Icarus makes every kit cell module that nothing instantiates a root, and ivlng took the ports of a root that was not the top | `make logic` compiles the image with `-s skip_ctrl_cosim`, so the top is the only root; the input and output counts then match |
| "Error: time reversal ... in Icarus Shim VPI" and "XSPICE time is behind vtime" in a trial deck | with a d_cosim output delay of 1 ps, an output came too close behind ngspice's time step for d_cosim to cut the step short, and ngspice stepped back behind Icarus's time | the output delay is the clock gate's Liberty delay (51 to 135 ps), the input bridge only adds the rest of the rising delay; no such message since |

## Fix

As in the table. signoff's rewriting of a cell's subcircuit is the
tool's, and is noted in the configuration beside the cells.
