* Non-overlap phases and plate drivers

.subckt nov_gen GCLK ENQ P1 P2 P3 P4 VDD VSS

* Edge order knobs
* Each is the gate length of one device in a driver's first stage and delays
* one edge of its plate only. The NAND pair alone gives about no lead at tt
* and lets the rising plates lead by 0.12 ns at fast. Here P2 (and P4) move
* first at both clock edges, the order with the least reverse charge in the
* pulse bench: P1 and P3 rise late (lrise13) and fall late (lfall13), P2
* rises early (lrise2). nov bench: P2 leads by 0.02 to 0.19 ns at the
* falling clock edge and 0.08 to 0.25 ns at the rising one.
.param lrise13=0.45u lfall13=0.4u lrise2=0.13u lfall2=0.13u

* Clock inversion
* 1.5/3 drives one NAND input, fan-out about 4
xgclk_p gclk_n GCLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xgclk_n gclk_n GCLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* Cross-coupled NAND pair
* ph1_n low in phase 1, ph2_n low in phase 2, both high between
* 4 um stacked NMOS and 3 um PMOS drive two first stages, fan-out about 4
xnand1_pa ph1_n GCLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xnand1_pb ph1_n ph2_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xnand1_na ph1_n ph2_n nand1_s VSS sg13_lv_nmos w=4u l=0.13u ng=1
xnand1_nb nand1_s GCLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xnand2_pa ph2_n gclk_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xnand2_pb ph2_n ph1_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xnand2_na ph2_n ph1_n nand2_s VSS sg13_lv_nmos w=4u l=0.13u ng=1
xnand2_nb nand2_s gclk_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* P1 driver
* 40/96 last stage: 1.7 ns fall, 1.8 ns rise on 25 pF at tt
* (lv_inverter_delay.csv, inv_24_80 c25p scaled by width); taper 4 behind it
* PMOS fingers of 4.8 um, since one wide lv PMOS finger loses two thirds
* of its current in this model
xd1a_p d1a ph1_n VDD VDD sg13_lv_pmos w=6u l={lrise13} ng=2
xd1a_n d1a ph1_n VSS VSS sg13_lv_nmos w=2.5u l={lfall13} ng=1
xd1b_p d1b d1a VDD VDD sg13_lv_pmos w=24u l=0.13u ng=5
xd1b_n d1b d1a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xd1c_p P1 d1b VDD VDD sg13_lv_pmos w=96u l=0.13u ng=20
xd1c_n P1 d1b VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* P3 driver
* same as P1
xd3a_p d3a ph1_n VDD VDD sg13_lv_pmos w=6u l={lrise13} ng=2
xd3a_n d3a ph1_n VSS VSS sg13_lv_nmos w=2.5u l={lfall13} ng=1
xd3b_p d3b d3a VDD VDD sg13_lv_pmos w=24u l=0.13u ng=5
xd3b_n d3b d3a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xd3c_p P3 d3b VDD VDD sg13_lv_pmos w=96u l=0.13u ng=20
xd3c_n P3 d3b VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* ENQ inverted for the P2 driver
xenq_p enq_b ENQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xenq_n enq_b ENQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* P2 driver
* As P1, with a NOR first stage that holds P2 low while ENQ is low. The idle
* pump then rests with P2 low, so the first gated edge lifts n2 instead of
* taking it below ground. 8 um under 24 um in series rise as the 6 um alone.
xd2a_pe d2a_s enq_b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
xd2a_p d2a ph2_n d2a_s VDD sg13_lv_pmos w=8u l={lrise2} ng=2
xd2a_n d2a ph2_n VSS VSS sg13_lv_nmos w=2.5u l={lfall2} ng=1
xd2a_ne d2a enq_b VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xd2b_p d2b d2a VDD VDD sg13_lv_pmos w=24u l=0.13u ng=5
xd2b_n d2b d2a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xd2c_p P2 d2b VDD VDD sg13_lv_pmos w=96u l=0.13u ng=20
xd2c_n P2 d2b VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* P4 gate
* phase 2 from the P2 driver's first stage, held off while ENQ is low
xg4_pa g4 d2a VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xg4_pb g4 ENQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xg4_na g4 d2a g4_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xg4_nb g4_s ENQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* P4 driver
* 8/20 last stage for C4's 4.1 pF; taper 4 behind it. A 5/12 stage let P4
* rise 0.51 ns after P2 at slow (nov bench), with P3 already falling
xd4a_p d4a g4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xd4a_n d4a g4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd4b_p d4b d4a VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
xd4b_n d4b d4a VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xd4c_p P4 d4b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xd4c_n P4 d4b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

.ends nov_gen
