* pump_core NCP-2 core

.subckt pump_core VDD VSS P1 P2 P3 P4 VOUT

* Gate-control PMOS wells sit on their source (n2, n3, n4), the highest node each
* device sees. Turn-off devices are wide and turn-on devices narrow, so each switch
* stops conducting early in a plate edge.

* stage 1 switch and gate control
* 420 ohm at 20 um: hv_nmos.csv slow,0.45,1.2,1.28 (8.3 kohm um); 5 tau in 25 ns.
* 40 um: at start-up the gate drive is only about 0.9 V at slow (20 um gave the
* core 26 to 30 uA at VOUT 0.3 to 1.0 V, under the 40 uA load; see
* doc/failures/pump_core_slow_start.md)
* bulk on VDD: isolated p-well, forward body bias at start-up (design review D13)
XMS1 VDD g1 n1 VDD sg13_hv_nmos w=40u l=0.45u ng=4
* turn-on, 4 um enough
XMP1 g1 n1 n2 n2 sg13_hv_pmos w=4u l=0.45u ng=1
* Pull g1 to VSS from P1, not to VDD from n1: n1 rises only 0.6-0.9 V above VDD in
* regulation at slow, below the body-affected Vt, so an n1-gated pull-down leaves MS1
* on backwards for all of phase 1.
* 375 uA: hv_nmos.csv slow,0.45,0,1.08 (23 uA/um)
XMN1 g1 P1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2

* stage 2 switch and gate control
* 640 ohm at 20 um: hv_nmos.csv slow,0.45,1.8,1.28 (12.8 kohm um); 40 um for the
* slow start as MS1, at 2.2 times the reverse charge at slow
* bulk on n1: isolated p-well, as MS1
XMS2 n1 g2 n2 n1 sg13_hv_nmos w=40u l=0.45u ng=4
XMP2 g2 n2 n3 n3 sg13_hv_pmos w=4u l=0.45u ng=1
* turn-off, 1.8 mA: hv_nmos.csv slow,0.45,1.2,1.60 (74 uA/um)
XMN2 g2 n2 n1 VSS sg13_hv_nmos w=24u l=0.45u ng=4

* stage 3 PMOS switch
* 860 ohm at 20 um: hv_pmos.csv slow,0.45,0,1.28 (17.2 kohm um); 40 um for the
* slow start as MS1
XMS3 n3 g3 n2 w3 sg13_hv_pmos w=40u l=0.45u ng=4
* gate inverter, rails n3 and n1
* turn-off, 1.4 mA: hv_pmos.csv slow,0.45,0,1.60 (30 uA/um), for twice the gate
XMP3 g3 n2 n3 n3 sg13_hv_pmos w=48u l=0.45u ng=8
XMN3 g3 n2 n1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
* well selector, max(n2, n3)
XMW3A w3 n3 n2 w3 sg13_hv_pmos w=4u l=0.45u ng=1
XMW3B w3 n2 n3 w3 sg13_hv_pmos w=4u l=0.45u ng=1

* output switch
* 290 ohm: hv_pmos.csv slow,0.45,0,1.28 (17.2 kohm um); tau 6 ns on C3.
* 60 um, not 40, for the slow start; 80 um gave 13.6 % reverse charge at slow
XMO VOUT go n3 wo sg13_hv_pmos w=60u l=0.45u ng=6
* gate inverter, rails n4 and n2
* turn-off, 1.4 mA: hv_pmos.csv slow,0.45,0,1.60 (30 uA/um); twice the first
* cut's, so MO's wider gate turns off as fast
XMPO go n3 n4 n4 sg13_hv_pmos w=48u l=0.45u ng=8
XMNO go n3 n2 VSS sg13_hv_nmos w=12u l=0.45u ng=2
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
