purepump design review
======================

The plan was reviewed by reading before any design work. The findings D1 to
D12 come from the review of the architecture, D13 to D17 from the review of
the corner, layout, model and logic plans, R1 to R3 from cases met while
building, L1 to L10 from a review of the built logic and model, and D18 to
D21 from the review of the second level and the co-simulated logic. The
tables keep, for each, the failing case, its severity, the fix that the
circuit now carries, and the run that shows it with its figure. Every
figure of D1 to R3 is from one run unless the row names another: `.ci/run`
on a clean clone of commit e9e5917 on 2026-12-24 (`signoff run` of
signoff/purepump.toml and signoff/pump_core.toml, 1904 s on 8 cores), read
from each bench's printed figures. That run came before the skip-control
logic joined the circuit; the README's results are from a later run with
it. In both the pump core is the netlist extracted from its layout
(capacitance only); the other blocks are schematics.

Severity: *high* stops the pump or breaks a row at some corner; *medium*
costs margin on a row; *low* costs CPU time or a later step.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 28 36

   * - id
     - failing case
     - sev.
     - fix in the circuit
     - run and figure (tt / slow / fast)
   * - D1
     - NCP-2's last switch has no next stage to drive its gate; at slow MS3
       stays off and stage 3 is lost.
     - high
     - MS3 is an sg13_hv PMOS (n2 to n3), its gate pulled up to n3 by MP3
       and, while P2 is high, down to the P1 plate by MN3 behind the
       cascode MN3C (D13); well max(n2, n3) by a selector.
     - `pulse`: MS3's drop at the end of its transfer vsw_ms3_v =
       0.163 / 0.109 / 0.238 V; charge per pulse into 3.0 V q_out_pc = 12.67 / 8.06 / 17.33 pC. Met.
   * - D2
     - MO's gate tied to n2 sees Vsg near Vphi in phase 2 and conducts from
       VOUT back into n3.
     - high
     - MO's gate from an inverter with input n3 and bottom rail n2.
     - `pulse`: reverse charge through MO over its forward charge,
       q_rev_mo_pct = 1.05 / 2.44 / 0.43 % (own row mo_reverse_charge, at most 10 %,
       in both configurations). Met. The planted fault mo_gate_on_n2 that
       guarded this row patched the core's schematic, which no simulation
       reaches once the core is drawn, so it was removed (D16).
   * - D3
     - MO's pull-up sourced at VOUT fades to 0.6 to 0.7 V of drive in phase
       2 and MO stays on backwards at slow.
     - high
     - Bootstrap node n4 (C4 = 4.1 pF on P4), refilled to VOUT in phase 1 by
       MR, as the inverter's top rail.
     - `pulse` as D2; `regulation` at slow and 40 uA: vout_mean_v =
       2.985 V, ripple_mv = 60.7. Met.
   * - D4
     - NMOS switch drive at the end of a transfer is about 1.28 V at Vsb 1.1
       to 1.8 V, not 2 Vphi.
     - high
     - MS1 and MS2 in isolated p-wells on their input-side nodes (D13), so
       no body effect is left at the end of a transfer; 8 um each.
     - `pulse`: vsw_ms1_v = 0.046 / 0.017 / 0.102 V, vsw_ms2_v = 0.031 / 0.007 / 0.087 V (under 0.15 V).
       Met.
   * - D5
     - The separation between opposite plate edges is a back-flow window.
     - high
     - nov_gen moves P2 (and P4) first at both clock edges; P1 and P3 follow
       within 0.25 ns.
     - `nov`: sep_max_ns = 0.206 / 0.244 / 0.188 ns (own row plate_edge_separation, at most
       0.5 ns). Met. The reverse charge per switch is printed only by the
       schematic deck pulse_devices (no row, not run in CI; figures of earlier
       attempts are in doc/failures/pump_core_slow_start.md).
   * - D6
     - The skip step is C(Voc - VOUT)/N with the corner's C; the fast ripple
       was underestimated.
     - medium
     - C = 24.6 pF a stage; the threshold is 2.974 V (divider ratio
       4.956), so the mean sits near 3.0 V with the step above it.
     - `regulation` at 40 uA: ripple_mv = 81.1 / 60.7 / 94.1 mV (at most 150);
       vout_mean_v at 0, 20 and 40 uA from 2.985 to 3.027 V over the
       corners. Met.
   * - D7
     - The regulation window did not close with a 4/0.5 um input pair and
       0.5 um rhigh; with a 4/2 um pair the comparator bench over 16 seeds
       still gave 3.43 mV sigma, 170 mV of window.
     - high
     - Input pair 20/1 um in two fingers (20 um2 a device), latch NMOS
       2/0.5 um; rhigh 1.5 um wide in five equal 300 kOhm units and a short
       fixed 3.34 kOhm unit. Nothing is trimmed. Own rows hold the two
       sigmas and the nominal offset and ratio (below).
     - Window budget below: 49.6 + 18.8 + 60.5 = 128.9 mV at the worst
       corner and load (fast, no load, without the bench shunts of R3),
       within 150 mV. `regulation` at tt with 16 seeds at 0 and 40 uA:
       2.977 to 3.019 V, all 32 runs (row vout_mean_mismatch met). Met.
   * - D8
     - Falling plates take n2 and n3 below ground at start-up and at each EN
       restart, and PMOS drains rise above their wells while the stage
       nodes are not yet in order.
     - high
     - Clamp diodes from VDD to n2, n3 and VOUT; two-input selectors for
       every local-maximum well; C2's plate, like C4's, held low by ENQ
       until the first gated pulse, so the first plate edges after EN rises
       lift the pump nodes.
     - `stress` at 1.32 V through start-up, disable and restart: lowest n
       region in the substrate nplus_min_v = -0.195 / -0.168 / -0.235 V (own row
       substrate_junction, at least -0.5 V), met; largest PMOS forward bias
       pplus_forward_max_v = 1.005 / 1.051 / 0.916 V (own row nwell_junction, at most
       0.5 V), unmet, on signoff/pending after three kinds of attempt
       (doc/failures/stress_junctions_forward.md). The isolated p-wells'
       forward bias in the pump's direction, isolated_forward_max_v =
       1.69 / 1.71 / 1.63 V, is printed apart; it is larger than a
       junction holds in steady conduction and was not examined further.
       Open.
   * - D9
     - CI time: about 56 whole-circuit transients.
     - medium
     - Regulation from a full .ic of the skip-mode state with whole skip
       periods, a 2 uA divider in five units, an RC comparator clock delay,
       and a per-bench time budget in the README. The no-load .ic is a
       snapshot of the settled skip orbit at each corner, so the first
       whole period is the window (11 us a run in place of 16 us, and the
       figures of the settled orbit, doc/failures/no_load_window_not_settled.md);
       core_iv averages 10 cycles after 0.5 us, stress disables at 6 us
       and restarts at 14 us, and the comparator's ramps span 25 mV either
       side.
     - The CI run above: 1904 s on 8 cores (12 407 s of runs), against
       2917 s for the CI run of commit f119c69, and just over the 30
       minutes aimed at; core_iv's runs came last and ran alone for six
       minutes. With core_current first among the own rows and 11 us
       no-load runs, the CI run of commit c234441 took 1644 s. Met.
   * - D10
     - Kind models runs no DRC, LVS or extraction.
     - medium
     - The core is drawn by layout/pump_core.py and has its own
       configuration of kind analog, signoff/pump_core.toml; its layout key
       in signoff/purepump.toml puts the extracted core into every row.
     - The CI run above: pump_core drc (no marker), lvs (match) and pex
       pass; mo_reverse_charge on the extracted core as in D2. Met.
   * - D11
     - cap_cmim has no plate parasitic, so a schematic run has Cs = 0.
     - medium
     - The schematic's 1 pF wire loads left the netlist when the core was
       drawn; the extracted wiring is the Cs now.
     - Extracted wiring capacitance 110 / 155 / 162 / 56 / 88 fF on n1 /
       n2 / n3 / n4 / VOUT (README, Layout); `pulse`: open-circuit level
       voc_v = 4.51 / 4.03 / 5.00 V against voc_formula_v = 4.66 / 4.19 / 5.12 V. The switches'
       gate and junction charge is the larger part of Cs. Met.
   * - D12
     - The comparator decided at CLK falling, while the phase-1 plate edges
       couple into VFB 1 to 3 ns later.
     - high
     - CMPCLK rises after an RC delay from CLK falling, squared by a
       starved inverter (doc/failures/clock_gate_delay_power.md).
     - `nov`: cmp_delay_ns = 9.21 / 11.45 / 6.60 ns, so at least 13 ns remain before the
       next rising edge (at least 10). 8 to 10 ns is met at tt only; at
       fast P1 falls within 1.7 ns, well before the decision. Open at slow
       and fast.
   * - D13
     - From a discharged output at slow with 40 uA of load, every NCP-2
       gate drive collapses to about one stage step against a
       body-affected threshold; the first cut reached 0.89 V in 20 us.
     - high
     - MS1 in an isolated p-well on VDD, MS2 and MN2 in one on n1, MNO in
       one on n2, each deep n-well on its p-well's node; MS3's gate pulled
       to the P1 plate (n2 of drive instead of one step); switches 8 um, MO
       40 um (doc/failures/pump_core_slow_start.md).
     - `core_iv`: least output current from 0.3 to 2.85 V iout_min_ua =
       230.7 / 140.2 / 312.7 uA (own row core_current, at least 69 uA); `startup`:
       t_start_us = 2.77 / 4.31 / 2.07 us, vout_settled_v = 3.017 / 3.018 / 3.015 V (rows
       startup_time, function_tt, function); mo_reverse_charge as D2. Met.
   * - D14
     - Magic cannot extract the kit's isolbox, so its junctions are in no
       simulated netlist.
     - medium
     - The schematic leaves the isolbox out and Magic matches it; each
       isolated p-well's deep n-well and n-well ring sit on the p-well's
       own node, so that junction has no bias and the parasitic NPN's
       collector is its base. What is left is the deep n-well to the
       substrate, forward only if its node falls below VSS.
     - `make isolbox` (outside CI: the kit's isolbox added at each well of
       the schematic, cold start, EN low, restart; single `signoff sim`
       runs before the core was drawn): least deep n-well node 0.42 /
       0.28 / 0.48 V (n1 well), 0.44 / 0.38 / 0.57 V (n2 well), 1.20 /
       1.08 / 1.32 V (VDD well), -0.010 / -0.018 / -0.009 V (P1 well, the
       plate's ringing, too small to conduct). In the CI run above the
       stress bench holds the same nodes to substrate_junction (D8). Met.
   * - D15
     - Benches that probe devices are void on the extracted core, whose
       devices are renumbered.
     - high
     - `pulse` takes MO's reverse charge from the output port's current
       split by sign (MR's refill falls inside the forward part) and the
       switch drops from node voltages; the device deck stays as
       pulse_devices for the schematic. The stress bench reads its devices
       from the netlist that ran.
     - On the schematic, port against device (single `signoff sim` runs):
       1.26 / 3.38 / 0.53 % against 1.15 / 3.39 / 0.22 %, so the port
       figure errs high. The CI run above: stress found hv_devices =
       49 in the extracted netlist (fingers drawn as separate
       devices). Met.
   * - D16
     - A patch to netlist/pump_core.sp reaches no simulation once the core
       is drawn, so a core fault would go blind.
     - medium
     - Circuit fault comparator_pair_width in the comparator (one input
       device 16 um against 20 um), which stays schematic; layout fault
       c4_on_n3 in layout/pump_core.py (C4 drawn on n3), built by `make
       layout`.
     - The CI run above: faults check of each configuration passes
       (comparator_offset fails under the first, lvs under the second).
       Met.
   * - D17
     - The synthesised logic joins every whole-circuit deck, and kit cells
       are slow in ngspice.
     - medium
     - The stock flow's netlist (278 transistors, no clock tree, tie cells
       or port buffers), written as SPICE by `make logic`, is in clock_gate
       in every whole-circuit run; core_iv's eight copies share one clock
       gate; the regulation decks run at reltol 5e-4 under Gear; CI runs the
       flow beside the tests and the core's sign-off beside the whole
       circuit's (doc/failures/skip_ctrl_simulation_time.md).
     - `.ci/run` on a clean clone of commit 1fc8a3e: 3787 s on 8 cores,
       27 479 s of runs, against 1644 s before the logic (commit c234441).
       Open: over the 30 minutes aimed at, listed in signoff/pending.
   * - R1
     - EN low while regulating at 1.32 V: the clock idles in phase 2, C4's
       plate stays high, n4 stays near 4.2 V while the load takes VOUT to
       VDD - Vt, so MO and MR would see about 3.8 V against 3.6 V.
     - high
     - ENQ, a register of the skip-control logic in clock_gate, is cleared
       by EN low and set by the first gated pulse after EN returns; P4 (and P2, D8) are
       held low while ENQ is low. The stress bench runs start-up, EN low
       for 8 us and the restart.
     - `stress` at 1.32 V through disable and restart: hv_max_v =
       3.173 / 3.188 / 3.156 V (at most 3.6). Fixed.
   * - R2
     - From a discharged output at slow with the 40 uA load on, the first
       cut's core gave less than the load below VOUT = 1.4 V.
     - high
     - Closed by D13.
     - As D13. Fixed.
   * - R3
     - The whole-circuit fixture's 1 GOhm shunt from every node to ground
       (for the operating point) also loads the divider's string: the tap
       sits 3.0 mV low at tt, so every printed mean is about 15 / 23 / 9 mV
       above that of the circuit without the shunts.
     - medium
     - None in the circuit, which has no such shunt. The benches shunt only
       the core's eight floating gate and well nets, 1 TOhm each
       (bench/shunts.inc, explicit in the model bench's core decks); the
       model's loop deck has none, so its offset is the comparator's and
       the loop's. The skip-state snapshot is read again without the
       shunts (doc/failures/bench_node_shunts.md).
     - `regulation --corner C --at iload=0|40u` at commit c310700, each
       against the same run with `--at rshunt_core=5e11`: no mean or ripple
       moves by 0.01 mV at any corner. Means without the shunts 2.981 to
       3.012 V, against 3.004 to 3.017 V before; the fixed unit then went
       from 4.1 to 3.6 um to centre them, and the CI run of commit 5e7cca6
       gives 2.985 to 3.016 V at 0 and 40 uA (D7). Fixed.

Review of the skip-control logic and the model
----------------------------------------------

Once the logic and the model had a first cut, a reviewer with no part in
them read the specification, the plan, the RTL, its constraints, the model
and its testbench, and worked cases through them in Icarus and in small
ngspice decks of the clock gate, plate drivers and comparator alone (no
pump core). L1 to L10 are its findings. Figures of the logic are from
`signoff sim signoff/purepump.toml logic_bench` and `logic_flow` at commit
b8f7cd8.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 28 36

   * - id
     - failing case
     - sev.
     - fix
     - run and figure
   * - L1
     - READY and the synchroniser were reset by EN alone, so with EN high at
       power-up READY came up in any state and, being sticky, kept it: 1.08 V
       at VOUT = 0 V in a deck at slow.
     - high
     - READY is cleared by four decisions below threshold in a row as well
       as by EN low, so any power-up state settles within the clear run.
       The datasheet asks for EN low for two clock cycles after VDD.
     - logic_bench: power-up with EN high and the registers unknown or set,
       READY low from 210 ns (VOUT 0.955 V). Met.
   * - L2
     - READY never fell while EN was high: at 400 uA for 5 us VOUT fell to
       2.13 V with READY high.
     - medium
     - As L1.
     - logic_bench at the model's tt parameters: READY falls 198 ns after
       the 400 uA step, rises 0.647 us after the load falls back; the
       longest run below threshold with READY high in regulation from 0 to
       50 uA is 1 decision. Met. Fault ready_never_cleared is caught.
   * - L3
     - The logic's kit cells in every whole-circuit deck take CI from 27 to
       about 50 minutes.
     - high
     - The flow's netlist without a clock tree, tie cells or port buffers
       (278 transistors), reltol 5e-4 in the whole-circuit decks, the flow
       and the drawn core's sign-off run beside other CI steps
       (doc/failures/skip_ctrl_simulation_time.md). See D17.
     - CI time in the README's time budget.
   * - L4
     - The synchroniser moves the first gated pulse to the third clock
       edge, and the nov bench's fixed timeline lost its plate edges.
     - high
     - The nov bench's timeline is two cycles later.
     - nov: sep_max_ns 0.206 / 0.244 / 0.188 ns. Met.
   * - L5
     - An .ic on ENQ's output cannot set a flip-flop's storage node: ENQ,
       P2 and P4 fell to 0 within 50 ns of a no-load run.
     - medium
     - The skip-state .ic sets each register's slave latch (net5 and its
       complement net2); the netlist generator fails if one is missing.
     - CI runs of commits 343e435 and 1fc8a3e: vout_mean at no load 3.0112 / 3.0075 /
       3.0171 V, as in that of e9e5917 before the logic. Met.
   * - L6
     - The model read 7 to 23 mV low, which was put down to the kickback's
       DC shift of the divider tap and VREF.
     - medium
     - The shift came from the whole-circuit fixture's 1 GOhm node shunts
       on the divider (R3); the shunts are now off the divider in the
       whole-circuit decks and in the model's trip ramps alike
       (doc/failures/model_divider_tap_offset.md,
       doc/failures/bench_node_shunts.md).
     - model: error 1.05 / 0.73 / 1.72 mV at commit eb0cf3f; 2.51 / 1.11 /
       2.89 mV in the CI run of commit 5e7cca6 (at most 40). Met.
   * - L7
     - The model's start-up was 2.3 times too fast: one output resistance
       read near 3 V overstates the core's current at low output.
     - medium
     - The first pulse after EN and pulses that follow a pulse take a
       table of the core's current from a cold start at that corner
       (model_start, outside CI); skip pulses from idle keep the equation
       (doc/failures/model_startup_current.md).
     - doc/model.md: cold start 2.595 / 4.217 / 1.900 us (sweeps at commit
       3a79ac3) against the transistors' 2.78 / 4.22 / 2.11 us in the CI
       run of commit 5e7cca6 (-6.7 / 0.0 / -10.1 %). Met.
   * - L8
     - The reset test never drove PUMP unknown, and never ran on the routed
       netlist.
     - low
     - PUMP unknown through the reset, on the RTL and on the routed
       netlist (`make logic_gates`); a control case with PUMP unknown after
       EN must show unknowns.
     - logic_bench: reset_unknowns 0, control case 2 unknowns. Met.
   * - L9
     - EN also reaches the clock gate's enable, timed as if synchronous.
     - low
     - A false path from EN to the clock gate's GATE; recovery and removal
       kept.
     - logic_flow: setup 4.007 / 4.470 ns, hold 0.229 / 0.069 ns at slow /
       fast with the 5 % derate, no route violation. Met.
   * - L10
     - The logic draws more power: idle about 27 uW and efficiency at fast
       about 43.5 % estimated.
     - low
     - None needed; the model's fixed current comes from its own block run.
     - idle_power and efficiency in the README's results.

Review of the second level and the co-simulated logic
-----------------------------------------------------

A reviewer with no part in them read the plans for the second output level
and for the co-simulated logic against the built design, and recomputed
their estimates. D18 and D22 belong to the second level; D19 to D22 are
closed or measured by the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 28 36

   * - id
     - failing case
     - sev.
     - fix in the circuit
     - run and figure (tt / slow / fast)
   * - D18
     - Switching only the divider's bottom resistor for 3.3 V leaves the
       speed-up pair at Cb/Ct = 4.0: at the higher ratio it over-compensates
       by 9 %, and on a level change it holds the tap, so VOUT follows the
       divider's time constant and READY never sees four decisions below.
     - high
     - Planned with the level select: about 1.9 pF of cmim switched onto
       the tap with the same switch, its free plate at the tap while the
       lower level is selected.
     - Built as planned (netlist/divider.sp): 1.88 pF switched onto the
       tap by the level switch, its bottom plate following the tap through
       the 8-unit string at SEL low. Divider bench in the CI run of commit
       e4dd12a: tap step 53 mV at once, 5.0 / 4.6 / 5.9 % of the step
       left 100 ns after SEL rises (row level_step_tap, at most 10 %); the
       fault level_cap_on_vss (the capacitor's bottom plate on VSS) gave
       99.97 % at tt on a patched copy of commit cdafa56 and was caught
       in the CI run. level_change at 40 uA, same run: SEL
       rising to 3.15 V in 0.221 / 0.365 / 0.118 us, falling to below
       3.15 V in 2.56 / 3.26 / 1.69 us, largest VOUT 3.303 / 3.281 /
       3.332 V, READY low 0.25 / 0.65 / 0.10 us (tt / slow / fast).
       Start-up at SEL high reaches 3.15 V in 3.16 / 4.82 / 2.37 us. The
       divider's time constant came out at 6.0 / 8.1 / 3.9 us (model bench,
       commit 38290f0), longer than the 4.7 us at tt estimated, from the
       wider units' capacitance. Fixed.
   * - D19
     - The co-simulated registers would start unknown or in reset, since
       the skip-state .ic reaches only the kit cells' latch nodes; with ENQ
       low, P2 and P4 would be held low against the .ic (31 to 38 pC, two
       to four extra pulses at no load).
     - high
     - A Verilog top around the routed netlist (scripts/cosim_top.py,
       compiled by `make logic`) forces each register's D and reset nets
       and gives it one clock edge at t = 0, so the kit's UDP flip-flops
       take the skip-mode state of bench/skip_registers.inc, or holds EN
       low for the reset state; it stops on a register that does not hold
       its state and does not compile without one it needs
       (tests/test_cosim_top.py runs both in Icarus).
     - regulation at tt and no load, kit cells against co-simulation from
       the same .ic (doc/logic_cosimulation.md): ENQ, P2 and P4 at VDD over
       the first 200 ns in both, 0.0 mV apart; mean 3.0112 V and ripple
       57.345 mV in both. Fixed.
   * - D20
     - Co-simulated cells draw no supply current and load nothing, so an
       efficiency row judged with them would lose the logic's power.
     - medium
     - Kit cells wherever a row judges supply power: regulation at 40 uA
       (its corners and 16 seeds, picked by the load with .if) and
       idle_power. Into the co-simulation clk_b and EN drive kit-cell
       inputs of the same capacitance and PUMP the four cell inputs that it
       drives in the routed netlist; out of it GCLK, ENQ and READY pass kit
       buffers.
     - regulation at fast and 40 uA (doc/logic_cosimulation.md):
       efficiency 43.79 % and p_clock_uw 12.40 with kit cells, 44.50 % and
       7.95 co-simulated. Fixed by keeping kit cells there.
   * - D21
     - With co-simulation CI was estimated at about 38 minutes, not 30.
     - low
     - The logic co-simulated where no row judges power (about 0.44 of a
       kit-cell run), trtol held at 7 with the XSPICE bridges, a no-load
       snapshot nearer the burst (runs of 8.7 / 11 / 6.8 us), the
       snapshot's long runs co-simulated.
     - `.ci/run` on a clean clone of commit 5e7cca6: 1816 s (30.3
       minutes) on 8 cores, 13 240 s of runs, against 3787 s and 27 479 s
       in that of commit 1fc8a3e. With the second level (CPU plan below),
       that of commit e4dd12a: about 2138 s (35.6 minutes), 14 446 s of
       runs against the 17 200 s planned. Open: past the 30 minutes aimed
       at, listed in signoff/pending.
   * - D22
     - Found while building the level select, not by the review: the plan's
       lv NMOS switch leaks from the tap through the 8-unit string when
       off. At fast and 125 C a 2/0.5 um device took the ratio at SEL low
       1.47 % high (limit 0.3 %), since subthreshold current of tens of
       nanoamperes flows at VGS = 0.
     - high
     - An hv NMOS, 2/0.45 um, gate at VDD from the kit buffer on SEL
       (doc/failures/divider_switch_leakage.md): 0.12 nA off at fast, 2.5
       kOhm on at slow.
     - divider bench at tt / slow / fast (2026-12-25, the divider of commit
       cdafa56): leak_error_pct 0.0000027 / 0.00000004 / 0.0029 %,
       sel1_ron_error_pct 0.008 / 0.006 / 0.015 %. Fixed.

CPU plan of the second level (D21)
----------------------------------

Written before the second level's whole-circuit runs were built, from the
single runs of the CI run of commit 5e7cca6 (first to last file of each
run folder, eight runs side by side): a kit-cell run at 40 uA takes 40 to
59 s a simulated microsecond, a co-simulated one 18 to 26 s (no load 20 to
22 s, start-up 24 to 27 s, stress 21 to 22 s).

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 10 12

   * - run
     - logic
     - simulated
     - runs
     - CPU, estimate
   * - divider bench at SEL high, in the same run as SEL low
     - none
     - two ops, a sweep, 7.1 us of transient
     - 3 + 16 seeds
     - +190 s
   * - regulation, SEL high, no load
     - co-simulated
     - 7 to 11 us from the SEL-high snapshot
     - 3
     - 600 s
   * - regulation, SEL high, 40 uA
     - kit cells (D20)
     - 4 us
     - 3
     - 650 s
   * - startup, SEL high
     - co-simulated
     - 12 us from 0 V (20 us at SEL low)
     - 3
     - 940 s
   * - level change, 40 uA
     - co-simulated
     - about 12.5 us
     - 3
     - 870 s
   * - stress through both levels, in place of today's
     - co-simulated
     - about 24 us in place of 18 us
     - 3
     - +400 s
   * - model bench, SEL high in the same run a corner
     - co-simulated
     - 4 us more of the whole circuit, the model
     - 3
     - +300 s
   * - in CI
     -
     -
     - 18 more
     - about 3950 s
   * - regulation, SEL high, 40 uA, 16 seeds
     - kit cells (D20)
     - 4 us
     - 16
     - 3450 s: a make target

CI took 13 240 s of runs and 1816 s on 8 cores, already just past the 30
minutes aimed at, so the second level adds about 8 minutes whatever is
kept: about 17 200 s and 37 to 40 minutes are expected. The rows that show
the level working at each corner on the extracted core (mean, ripple,
efficiency, start-up, the level change, the stress at both levels, the
model's agreement) and the level-select fault stay in CI; the mismatch
seeds at 3.3 V, the largest single item, become the recorded make target
`make mismatch-sel1`, listed on signoff/pending as such. ci_time stays on
signoff/pending with its figure.

Measured in the CI run of commit e4dd12a (first to last file of each run
folder): divider bench 21 to 22 s a run (both levels, 9 to 10 s before);
regulation at SEL high 89 to 108 s at no load and 150 to 171 s at 40 uA
(768 s for the six); startup at SEL high 235 to 275 s (764 s); level_change
192 to 197 s (585 s); stress through both levels 236 to 258 s (736 s, in
place of 1155 s: the level change let its disable span shrink from 8 to
1.5 us, which moved no figure at any corner); the model bench 321 to 359 s
(1012 s, +173 s). The second level added 3022 s of runs and about 320 s of
wall time; the comparator's longer pair and the SEL-low stop times moved
the rest. The 16 seeds at 3.3 V (`make mismatch-sel1`) took 3464 s at
commit d1edfc6, where all 16 ran.

Regulation window (D7)
----------------------

The skip-mode mean must stay within 3.0 V +/- 150 mV under mismatch. The
specification budgets the window as the comparator offset times five, the
divider mismatch and half the ripple; the budget below adds the distance
of the nominal mean from 3.0 V, which carries every systematic offset (the
comparator's, the divider's fixed ratio and the skip step). Each term is
taken at VOUT. The comparator term is 5 sigma times the divider ratio 4.956,
and the divider term 3 sigma of the ratio error times 3.0 V. Ripple and
mean are taken together at each corner and load of the regulation runs,
and the worst pair counts. Every figure is from `.ci/run` on a clean
clone of commit e4dd12a (2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - 0 uA: mean, ripple
     - 20 uA
     - 40 uA
   * - tt
     - 3.0033 V, 66.7 mV
     - 2.9990 V, 68.5 mV
     - 2.9948 V, 70.7 mV
   * - slow
     - 2.9916 V, 45.0 mV
     - 2.9878 V, 47.0 mV
     - 2.9842 V, 49.8 mV
   * - fast
     - 3.0151 V, 89.5 mV
     - 3.0110 V, 91.4 mV
     - 3.0069 V, 92.4 mV

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - term
     - figure
     - own row's limit
     - run
   * - 5 x comparator sigma x 4.956
     - 1.69 mV: 41.9 mV
     - 2.15 mV: 53.3 mV
     - `comparator` at tt, 16 seeds, schematic (row comparator_offset_sigma)
   * - 3 x divider sigma x 3.0 V
     - 0.192 %: 17.3 mV
     - 0.22 %: 19.8 mV
     - `divider` at tt, 16 seeds, schematic (row divider_ratio_sigma)
   * - ripple / 2 + abs(mean - 3.0 V), worst corner and load
     - 89.5 mV and 3.0151 V: 44.7 + 15.1 = 59.9 mV
     -
     - `regulation` at fast and no load, extracted core; next are fast at 20 uA (45.7 +
       11.0 mV) and at 40 uA (46.2 + 6.9 mV); at tt the worst is 40 uA
       (35.4 + 5.2 mV)
   * - sum
     - 119.1 mV
     - 133.0 mV
     - at most 150 mV

In the CI run of commit 5e7cca6 the sum was 128.9 mV (comparator 2.00 mV,
divider 0.209 %, fast at no load 60.5 mV). The second level's devices
changed the draws of the same 16 seeds in the divider and comparator
benches, which sit in one deck with the divider: the divider's sigma came
to 0.258 % and the comparator's to 2.34 mV, both past their rows, with no
change to the circuits that they measure at SEL low. The divider's units
went from 1.5 x 322 um to 2 x 432 um and the comparator's input pair from
20/1 um to 20/2 um (doc/failures/divider_ratio_sigma.md and
comparator_offset_mismatch.md), which the table above measures.

The nominal rows guard the systematic part: comparator_offset (at most
6 mV either way, no mismatch) and divider_ratio (at most 0.3 % either
way). In the CI run of commit e4dd12a the comparator's nominal offset is
0.08 / 0.16 / -0.24 mV at tt / slow / fast, and the divider's ratio error
against 4.956 is -0.028 / -0.024 / -0.033 % (the off level switch's
leakage included, D22). The equal units' head resistance cancels in the
ratio; that of the short fixed unit does not, and it is a fixed part of
the ratio, never trimmed.

Regulation window at 3.3 V (D18)
--------------------------------

The same budget at SEL high, against 3.3 V +/- 150 mV: 5 x comparator
sigma x 5.456 + 3 x divider sigma at SEL high x 3.3 V + ripple / 2 +
abs(mean - 3.3 V), from the same CI run. The level switch's on-resistance
(0.008 / 0.006 / 0.015 % of the ratio, D22) is in the divider's nominal
ratio and so in the mean.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - term
     - figure
     - run
   * - 5 x comparator sigma x 5.456
     - 1.69 mV: 46.2 mV
     - `comparator` at tt, 16 seeds, schematic (row comparator_offset_sigma)
   * - 3 x divider sigma x 3.3 V
     - 0.180 %: 17.8 mV
     - `divider` at tt, 16 seeds, schematic (row divider_ratio_sel1_sigma)
   * - ripple / 2 + abs(mean - 3.3 V), worst corner and load
     - 78.7 mV and 3.3118 V: 39.4 + 11.8 = 51.1 mV
     - `regulation` at SEL high, fast and no load, extracted core; next fast at 40 uA
       (41.3 + 2.5 mV), slow at 40 uA (19.7 + 20.2 mV); tt at 0 / 40 uA
       3.2992 / 3.2900 V, 55.6 / 58.4 mV; slow 3.2876 / 3.2798 V, 34.3 /
       39.5 mV
   * - sum
     - 115.1 mV
     - at most 150 mV

The 16 seeds of `make mismatch-sel1` (regulation at SEL high, 40 uA, tt;
doc/mismatch_sel1.csv) check the sum's mismatch terms on the whole
circuit: at commit 317a462, 15 seeds gave 3.274 to 3.309 V, and seed 15
stopped at 2.05 us with ngspice's timestep too small at the bench's clock
input (doc/failures/mismatch_sel1_seed_timestep.md).

The planted fault comparator_pair_width (tests/faults/) makes one input
device 16 um wide against 20 um; with the 20/2 um pair the comparator
bench then gives 10.13 / 9.43 / 10.28 mV at tt / slow / fast (single runs
on a patched copy, 2026-12-25), and comparator_offset fails at every
corner; the CI run of commit e4dd12a caught it.
