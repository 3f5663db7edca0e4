purepump design review
======================

The plan was reviewed by reading before any design work; the findings D1 to
D12 and their fixes are those of the project's design review of the
architecture. A second review of the plan added the case R1. This table
keeps, for each, the failing case, its severity, the fix that the circuit
now carries, and the run that shows it with its figure. Figures are from the
schematic with the wire-load estimates (no core is drawn yet), from the
benches named in the last column, all in one run: `.ci/run` on a clean clone
of commit dc5eeb9 on 2026-12-24 (`signoff run signoff/purepump.toml`,
1232 s), read from each bench's printed figures.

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
     - MS3 is an sg13_hv PMOS (n2 to n3), gate from an inverter with rails
       n3 and n1 and input n2, well max(n2, n3) by a selector (pump_core).
     - `pulse`: MS3's drop at the end of its transfer vsw_ms3_v =
       0.018 / 0.0045 / 0.045 V; charge per pulse q_out_pc = 11.5 / 6.39 /
       17.1 pC. Met.
   * - D2
     - MO's gate tied to n2 sees Vsg near Vphi in phase 2 and conducts from
       VOUT back into n3.
     - high
     - MO's gate from an inverter with input n3 and bottom rail n2.
     - `pulse`: reverse charge through MO over its forward charge,
       q_rev_mo_pct = 3.44 / 9.80 / 0.79 % (own row mo_reverse_charge, at
       most 10 %). The planted fault mo_gate_on_n2 (MO's gate on n2) gives
       11.4 / 8.7 / 20.0 % (signoff sim of the patched copy, 2026-12-23),
       so that row catches it at tt and fast, and the faults check of the
       run above passes; at slow the plain gate does no worse than the
       inverter. Met.
   * - D3
     - MO's pull-up sourced at VOUT fades to 0.6 to 0.7 V of drive in phase
       2 and MO stays on backwards at slow.
     - high
     - Bootstrap node n4 (C4 = 4.1 pF on P4), refilled to VOUT in phase 1 by
       MR, as the inverter's top rail.
     - `pulse` as D2 (9.80 % at slow, under 10 %); `regulation` at slow
       and 40 uA: vout_mean_v = 2.983 V, ripple_mv = 53.3. Met.
   * - D4
     - NMOS switch drive at the end of a transfer is about 1.28 V at Vsb 1.1
       to 1.8 V, not 2 Vphi.
     - high
     - MS1 and MS2 sized at that point from scripts/tables/hv_nmos.csv
       (slow, Vsb 1.2 and 1.8 V, Vgs 1.28 V: 8.3 and 12.8 kOhm um), then
       doubled to 40 um for the start-up case below.
     - `pulse` at slow: vsw_ms1_v = 0.0006 V, vsw_ms2_v = 0.0005 V (under
       0.15 V, so no isolated NMOS was needed in regulation). The slow
       start-up is not met: see R2. Open for start-up.
   * - D5
     - The separation between opposite plate edges is a back-flow window.
     - high
     - nov_gen moves P2 (and P4) first at both clock edges; P1 and P3 follow
       within 0.25 ns.
     - `nov`: separations sep_21_ns = 0.21 / 0.25 / 0.08 ns and sep_12_ns =
       -0.04 / -0.02 / -0.19 ns (at most 0.5 ns); `pulse` at slow, reverse
       charge per switch: MS1 0.34, MS2 1.27, MS3 0.94, MO 0.71 pC. Met.
   * - D6
     - The skip step is C(Voc - VOUT)/N with the corner's C; the fast ripple
       was underestimated.
     - medium
     - C = 24.6 pF a stage; the threshold is 2.97 V (divider ratio 4.95),
       so the mean sits near 3.0 V with the step above it.
     - `regulation` at 40 uA: ripple_mv = 66.4 / 53.3 / 96.7 mV (at most
       150); vout_mean_v at 0, 20, 40 uA from 2.983 to 3.018 V over the
       corners. Met.
   * - D7
     - The regulation window did not close with a 4/0.5 um input pair and
       0.5 um rhigh; with a 4/2 um pair the comparator bench over 16 seeds
       still gave 3.43 mV sigma, 170 mV of window.
     - high
     - Input pair 12/1 um in two fingers (12 um2 a device), latch NMOS
       2/0.5 um; rhigh 1.5 um wide in five equal 300 kOhm units and a short
       fixed 3.8 kOhm unit. Nothing is trimmed. Own rows hold the two
       sigmas and the nominal offset and ratio (below).
     - Window budget below: 59.6 + 18.8 + 48.5 + 18.4 =
       145.3 mV of 150 with the figures, 149.8 mV with the own rows'
       limits. `regulation` at tt with 16 seeds (before the comparator
       change): 2.975 to 3.034 V, sigma 12.7 mV. Met.
   * - D8
     - Falling plates take n2 and n3 below ground at start-up and at each EN
       restart; with the clock stopped VOUT fell to 0 V.
     - high
     - Clamp diodes from VDD to n2, n3 and VOUT; two-input selectors for
       every local-maximum well.
     - `stress` at 1.32 V, first 2 us of a cold start: most negative n+
       node -0.57 / -0.59 / -0.43 V (n2, at the clamp MC2), largest p+
       forward bias 1.10 / 1.13 / 0.99 V; over the whole run with its
       disable and restart, 1.10 / 1.26 / 0.99 V. The clamps do not hold n2
       above ground on the first cycles. Open.
   * - D9
     - CI time: about 56 whole-circuit transients.
     - medium
     - Regulation from a full .ic of the skip-mode state with whole skip
       periods (4 us at load, 20 us at no load), a 2 uA divider in five
       units, an RC comparator clock delay instead of 24 delay cells, and a
       per-bench time budget in the README.
     - The CI run above: 1232 s on 8 cores (limit 25 minutes); one
       regulation run at tt and 40 uA took 60 s in it. Met.
   * - D10
     - Kind models runs no DRC, LVS or extraction.
     - medium
     - Not built: the core is not drawn yet.
     - Pending (pump_core_layout).
   * - D11
     - cap_cmim has no plate parasitic, so a schematic run has Cs = 0.
     - medium
     - 1 pF wire-load cmim on n1, n2, n3 and 0.3 pF on n4 until the core
       is drawn.
     - `pulse`: open-circuit level voc_v = 4.02 / 3.60 / 4.50 V against
       voc_formula_v = 4.66 / 4.19 / 5.12 V; the switches' gate and junction
       charge is a larger Cs than the wire load. Open
       (doc/failures/pump_core_charge_per_pulse.md).
   * - D12
     - The comparator decided at CLK falling, while the phase-1 plate edges
       couple into VFB 1 to 3 ns later.
     - high
     - CMPCLK rises after an RC delay from CLK falling, squared by a
       starved inverter (doc/failures/clock_gate_delay_power.md).
     - `nov`: cmp_delay_ns = 9.21 / 11.45 / 6.60 ns, so 15.8 / 13.6 /
       18.4 ns remain before the next rising edge (at least 10). 8 to 10 ns
       is met at tt only; at fast P1 falls in t_fall_p1_ns = 1.68 ns, well
       before 6.6 ns. Open at slow and fast.
   * - R1
     - EN low while regulating at 1.32 V: the clock idles in phase 2, C4's
       plate stays high, n4 stays near 4.2 V while the load takes VOUT to
       VDD - Vt, so MO and MR would see about 3.8 V against 3.6 V; the
       stress bench never disabled the pump.
     - high
     - ENQ, a reset-dominant latch in clock_gate, is cleared by EN low and
       set by the first gated pulse after EN returns; P4 is phase 2 and
       ENQ, so C4's plate is held low from EN low until the first phase 1
       after EN returns. The stress bench runs start-up, EN low for 14 us
       (VOUT down to the clamp level) and the restart.
     - `nov`: p4_max_while_disabled_v = 4e-6 / 4e-5 / 5e-5 V; `stress` at
       1.32 V through disable and restart: hv_max_v = 3.143 / 3.153 /
       3.181 V (at most 3.6). In an earlier stress run at tt (2026-12-23,
       stopped at 26.5 us by the solver failure of
       doc/failures/transient_timestep_too_small.md) n4 fell from 4.20 V
       to 2.98 V when EN fell and to 2.75 V while VOUT fell to 0.56 V.
       Fixed.
   * - R2
     - From a discharged output at slow with the 40 uA load on, the core's
       switches get about 1 V of drive and the core gives less than the
       load below VOUT = 1.4 V (doc/failures/pump_core_slow_start.md).
     - high
     - Switches doubled (MS1, MS2, MS3 40 um, MO 60 um).
     - `startup` at slow: never reaches 2.85 V in 20 us (0.89 V at
       20 us); tt 5.97 us, fast 2.72 us. Open, on signoff/pending.

Regulation window (D7)
----------------------

The skip-mode mean must stay within 3.0 V +/- 150 mV under mismatch. The
specification budgets the window as the comparator offset times five, the
divider mismatch and half the ripple; the budget below adds the worst
distance of the nominal mean from 3.0 V, which carries every systematic
offset (the comparator's, the divider's fixed ratio and the skip step).
Each term is taken at VOUT. The comparator term is 5 sigma times the
divider ratio 4.95, and the divider term 3 sigma of the ratio error times
3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - term
     - figure
     - own row's limit
     - run
   * - 5 x comparator sigma x 4.95
     - 2.41 mV: 59.6 mV
     - 2.55 mV: 63.1 mV
     - `signoff sim signoff/purepump.toml comparator --corner tt --samples
       16` (row comparator_offset_sigma)
   * - 3 x divider sigma x 3.0 V
     - 0.209 %: 18.8 mV
     - 0.22 %: 19.8 mV
     - `signoff sim signoff/purepump.toml divider --corner tt --samples 16`
       (row divider_ratio_sigma)
   * - ripple / 2
     - 97.0 mV: 48.5 mV
     - 
     - `signoff sim signoff/purepump.toml regulation --corner fast --at
       iload=40u --samples 0`, the worst corner (tt 69.9, slow 55.0 mV)
   * - worst abs(mean - 3.0 V)
     - 2.9816 V: 18.4 mV
     - 
     - `regulation --corner slow --at iload=40u`; the other eight runs at
       0, 20 and 40 uA lie from 2.9850 to 3.0181 V (fast, no load)
   * - sum
     - 145.3 mV
     - 149.8 mV
     - at most 150 mV

The own rows' limits are chosen so that the sum closes at 149.8 mV with
the ripple and mean of these runs, and each design figure lies about 6 %
inside its limit (2.41 against 2.55 mV, 0.209 against 0.22 %). The window
is tight: a ripple or mean that grows by more than 0.2 mV calls for a
smaller sigma, never a wider window. A 16/1 um input pair with 2/0.5 um
latch pairs gave 1.89 mV sigma in an earlier form of the bench, but cost
the fast corner's efficiency its margin
(doc/failures/comparator_offset_mismatch.md). The 16 seeds give -6.28 to
4.42 mV.

The nominal rows guard the systematic part: comparator_offset (at most
6 mV either way, no mismatch) and divider_ratio (at most 0.3 % either
way). The comparator's nominal offset is -1.45 / 0.07 / -4.53 mV at tt / slow /
fast (`signoff sim signoff/purepump.toml comparator --corner C --samples 0`).
Its trip points are asymmetric: on the falling ramp, the one that starts
each skip burst, it trips within 0.2 mV of balance at every corner, while
on the rising ramp it trips early by 3.0 mV at tt and 9.1 mV at fast, so
the mean of the two (the offset) carries half of that. The regulation
means do not move with it. The divider's ratio error is -0.032 / -0.027 /
-0.042 % at tt / slow / fast (threshold 2.969 V). The equal units' head
resistance cancels in the ratio; that of the short fixed 3.8 kOhm unit does
not, and it is a fixed part of the ratio, never trimmed.

The planted fault comparator_pair_width (tests/faults/) makes one input
device 8 um wide against 12 um; the comparator bench then gives 23.2 / 20.5 /
25.7 mV at tt / slow / fast, and comparator_offset fails at every corner.
