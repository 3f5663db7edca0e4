# Comparator clock delay power

## What failed

With the supply split by block in the regulation bench, the clock gate drew
23.8 uW of the 293.8 uW input at fast and 40 uA (efficiency 40.9 %, against
the 43 % aimed at). A bench of the clock gate's parts on their own supplies,
clock running and pump held off, gave at fast: the inv_1 that squared the
RC ramp 13.0 uW, the inv_1 that drove the RC 5.4 uW, the inv_2 on CMPCLK
2.9 uW, the clock buffer 1.5 uW and the gate 0.5 uW.

## Cause

The RC node ramps with a time constant near 12 ns, so the kit inv_1 that
squared it conducted from VDD to ground for several nanoseconds at each
edge. The 150 fF cmim was charged and discharged every cycle, skipped or
not.

## Attempts

- A starved inverter (0.5/2 um PMOS, 0.3/2 um NMOS) in place of the inv_1
  squarer, with 54 fF and a longer resistor: squarer 1.2 uW, but the inv_2
  behind it then drew 7.8 uW from the starved stage's slow edges.
- The same with a minimum inverter between the starved stage and an inv_1
  on CMPCLK, the RC driven straight from the clock buffer: 7.2 uW for the
  whole clock gate at fast.

## Fix

The second attempt, then a 30 fF cmim (4.5 um square) behind 52 um of
rhigh (150 kOhm), and a buf_1 in place of the buf_2 at the clock input.
nov bench (`signoff sim signoff/purepump.toml nov --corner C`):
cmp_delay_ns = 9.21 / 11.45 / 6.60 at tt / slow / fast (old 8.57 / 11.09 /
6.36), gclk_runts = 0, and the clock gate's charge in a skipped cycle
q_logic_idle_pc = 0.137 / 0.096 / 0.237 pC (old 0.367 pC at tt).
Regulation at fast and 40 uA (`signoff sim signoff/purepump.toml regulation
--corner fast --at iload=40u --samples 0`): p_clock_uw = 6.04, efficiency
43.3 %.
