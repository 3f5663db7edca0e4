* pump_core NCP-2 core

.subckt pump_core VDD VSS P1 P2 P3 P4 VOUT

* Gate-control PMOS wells sit on their source (n2, n3, n4), the highest node each
* device sees. Turn-off devices are wide and turn-on devices narrow, so each switch
* stops conducting early in a plate edge.

* Isolated p-wells
* MS1 sits in a p-well on VDD, MS2 and MN2 in one on n1, MNO in one on n2: each
* well is on the input-side (lower-source) node, so the body is never below
* the source and is forward-biased toward the output while the pump starts.
* MN3 and MN3C sit in one on the P1 plate.
* Each well's deep n-well and n-well ring are tied to the same node, so the
* parasitic NPN has its collector on its base and injects nothing into the
* substrate. The isolbox is left out here because it cannot be extracted;
* the isolbox bench adds it back and shows its substrate junction reverse
* biased. Start-up diodes and clamps stay on VSS.

* Switch widths
* With the wells off VSS and MS3's gate pulled to P1, 8 um switches give the
* core 130 uA at slow with the output held at 0.3 V (core_iv), and every
* micrometre more adds reverse charge and gate charge: 8 um against 20 um
* raised the charge per pulse at slow from 6.3 to 7.6 pC.

* stage 1 switch and gate control
* 600 ohm: hv_nmos.csv slow,0.45,0,1.20 (4.8 kohm um) with no body effect
XMS1 VDD g1 n1 VDD sg13_hv_nmos w=8u l=0.45u ng=2
* turn-on, 4 um enough
XMP1 g1 n1 n2 n2 sg13_hv_pmos w=4u l=0.45u ng=1
* Pull g1 to VSS from P1, not to VDD from n1: n1 rises only 0.6-0.9 V above VDD in
* regulation at slow, below the body-affected Vt, so an n1-gated pull-down leaves MS1
* on backwards for all of phase 1.
* 140 uA: hv_nmos.csv slow,0.45,0,1.08 (23 uA/um), for MS1's 8 um gate
XMN1 g1 P1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1

* stage 2 switch and gate control
* in the n1 well, as MS1
XMS2 n1 g2 n2 n1 sg13_hv_nmos w=8u l=0.45u ng=2
XMP2 g2 n2 n3 n3 sg13_hv_pmos w=4u l=0.45u ng=1
* turn-off, in the n1 well with MS2: no body effect, so it turns on at its own
* Vt and stops MS2's back-flow earlier. Its width follows MS2's gate.
XMN2 g2 n2 n1 n1 sg13_hv_nmos w=8u l=0.45u ng=2

* stage 3 PMOS switch
* 1.1 kohm: hv_pmos.csv slow,0.45,0,1.88 (9.1 kohm um) with the gate at P1. The
* clock idles in phase 2, so MS1 and MS3 finish their transfers while skipping.
XMS3 n3 g3 n2 w3 sg13_hv_pmos w=8u l=0.45u ng=2
* gate control: MP3 lifts g3 to n3 in phase 1, MN3 pulls it to P1 in phase 2
* turn-off, 480 uA: hv_pmos.csv slow,0.45,0,1.60 (30 uA/um), twice MS3's width
XMP3 g3 n2 n3 n3 sg13_hv_pmos w=16u l=0.45u ng=4
* Pull g3 to the P1 plate, gated by P2: on only while P2 is high and P1 low.
* Pulled to n1 instead, MS3 had only one stage step (0.93 V) of drive with the
* output held low and was the core's bottleneck at start-up at slow.
* MN3C, gate on VDD, takes g3's high level (n3, up to 3.7 V at fast) off
* MN3's gate. Both sit in an isolated p-well on P1, because P2's falling edge
* couples g3 0.4 V below ground every cycle. 8 um each, as 4 um alone.
XMN3C g3 VDD m3 P1 sg13_hv_nmos w=8u l=0.45u ng=2
XMN3 m3 P2 P1 P1 sg13_hv_nmos w=8u l=0.45u ng=2
* well selector, max(n2, n3)
XMW3A w3 n3 n2 w3 sg13_hv_pmos w=4u l=0.45u ng=1
XMW3B w3 n2 n3 w3 sg13_hv_pmos w=4u l=0.45u ng=1

* output switch
* 430 ohm: hv_pmos.csv slow,0.45,0,1.28 (17.2 kohm um); tau 10 ns on C3.
* 60 um gave 10.5 % reverse charge at slow once MS1 and MS2 were isolated
XMO VOUT go n3 wo sg13_hv_pmos w=40u l=0.45u ng=4
* gate inverter, rails n4 and n2
* turn-off, 1.4 mA: hv_pmos.csv slow,0.45,0,1.60 (30 uA/um); twice the first
* cut's, so MO's wider gate turns off as fast
XMPO go n3 n4 n4 sg13_hv_pmos w=48u l=0.45u ng=8
* in the n2 well: no body effect, so MO turns on with less n3 to n2 swing
XMNO go n3 n2 n2 sg13_hv_nmos w=12u l=0.45u ng=2
* well selector, max(n3, VOUT)
XMWOA wo VOUT n3 wo sg13_hv_pmos w=4u l=0.45u ng=1
XMWOB wo n3 VOUT wo sg13_hv_pmos w=4u l=0.45u ng=1

* bootstrap refill, on with MO
* replaces only the gate charge of MO
XMR n4 go VOUT wr sg13_hv_pmos w=4u l=0.45u ng=1
* well selector, max(n4, VOUT)
XMWRA wr VOUT n4 wr sg13_hv_pmos w=1u l=0.45u ng=1
XMWRB wr n4 VOUT wr sg13_hv_pmos w=1u l=0.45u ng=1

* start-up diodes
* conduct only before the switches take over
XMD1 VDD VDD n1 VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMD2 n1 n1 n2 VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMD3 n3 n3 VOUT VSS sg13_hv_nmos w=5u l=0.45u ng=1

* clamps against falling plates
* carry a 25 pF plate step within a few ns
XMC2 VDD VDD n2 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMC3 VDD VDD n3 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCO VDD VDD VOUT VSS sg13_hv_nmos w=10u l=0.45u ng=2

* flying capacitors, 3 x 8.2 pF
XC1A n1 P1 cap_cmim w=74u l=74u
XC1B n1 P1 cap_cmim w=74u l=74u
XC1C n1 P1 cap_cmim w=74u l=74u
XC2A n2 P2 cap_cmim w=74u l=74u
XC2B n2 P2 cap_cmim w=74u l=74u
XC2C n2 P2 cap_cmim w=74u l=74u
XC3A n3 P3 cap_cmim w=74u l=74u
XC3B n3 P3 cap_cmim w=74u l=74u
XC3C n3 P3 cap_cmim w=74u l=74u

* bootstrap capacitor, 4.1 pF
* about 20 times MO's and MPO's gate and junction load on n4, so n4 sags by a
* twentieth of its step when it turns MO off
XC4 n4 P4 cap_cmim w=52u l=52u

.ends pump_core
