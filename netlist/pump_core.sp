* pump_core NCP-2 core

.subckt pump_core VDD VSS P1 P2 P3 P4 VOUT

* stage 1 switch and gate control
* ron 8.3 kohm um: hv_nmos.csv slow L 0.45 Vsb 1.2 Vgs 1.28, so 210 ohm
XMS1 VDD g1 n1 VSS sg13_hv_nmos w=40u l=0.45u ng=4
* only the gate of MS1 to drive
XMP1 g1 n1 n2 n2 sg13_hv_pmos w=4u l=0.45u ng=1
XMN1 g1 n1 VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1

* stage 2 switch and gate control
* ron 12.8 kohm um: hv_nmos.csv slow L 0.45 Vsb 1.8 Vgs 1.28, so 320 ohm
XMS2 n1 g2 n2 VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMP2 g2 n2 n3 n3 sg13_hv_pmos w=4u l=0.45u ng=1
XMN2 g2 n2 n1 VSS sg13_hv_nmos w=4u l=0.45u ng=1

* stage 3 PMOS switch
* ron 17.2 kohm um: hv_pmos.csv slow L 0.45 Vsg 1.28, so 290 ohm
XMS3 n3 g3 n2 w3 sg13_hv_pmos w=60u l=0.45u ng=6
* gate inverter, rails n3 and n1
XMP3 g3 n2 n3 n3 sg13_hv_pmos w=4u l=0.45u ng=1
XMN3 g3 n2 n1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
* well selector, max(n2, n3)
XMW3A w3 n3 n2 w3 sg13_hv_pmos w=2u l=0.45u ng=1
XMW3B w3 n2 n3 w3 sg13_hv_pmos w=2u l=0.45u ng=1

* output switch
* ron 17.2 kohm um: hv_pmos.csv slow L 0.45 Vsg 1.28, so 290 ohm
XMO VOUT go n3 wo sg13_hv_pmos w=60u l=0.45u ng=6
* gate inverter, rails n4 and n2
XMPO go n3 n4 n4 sg13_hv_pmos w=4u l=0.45u ng=1
XMNO go n3 n2 VSS sg13_hv_nmos w=4u l=0.45u ng=1
* well selector, max(n3, VOUT)
XMWOA wo VOUT n3 wo sg13_hv_pmos w=2u l=0.45u ng=1
XMWOB wo n3 VOUT wo sg13_hv_pmos w=2u l=0.45u ng=1

* bootstrap refill, on with MO
XMR n4 go VOUT wr sg13_hv_pmos w=2u l=0.45u ng=1
* well selector, max(n4, VOUT)
XMWRA wr VOUT n4 wr sg13_hv_pmos w=1u l=0.45u ng=1
XMWRB wr n4 VOUT wr sg13_hv_pmos w=1u l=0.45u ng=1

* start-up diodes
XMD1 VDD VDD n1 VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMD2 n1 n1 n2 VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMD3 n3 n3 VOUT VSS sg13_hv_nmos w=5u l=0.45u ng=1

* clamps against falling plates
* refill of a 22 pF plate step within a few ns
XMC2 VDD VDD n2 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMC3 VDD VDD n3 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCO VDD VDD VOUT VSS sg13_hv_nmos w=10u l=0.45u ng=2

* flying capacitors, 3 x 7.35 pF
XC1A n1 P1 cap_cmim w=70u l=70u
XC1B n1 P1 cap_cmim w=70u l=70u
XC1C n1 P1 cap_cmim w=70u l=70u
XC2A n2 P2 cap_cmim w=70u l=70u
XC2B n2 P2 cap_cmim w=70u l=70u
XC2C n2 P2 cap_cmim w=70u l=70u
XC3A n3 P3 cap_cmim w=70u l=70u
XC3B n3 P3 cap_cmim w=70u l=70u
XC3C n3 P3 cap_cmim w=70u l=70u

* bootstrap capacitor, 1.5 pF
XC4 n4 P4 cap_cmim w=32u l=32u

* wire-load estimate until drawn
* 1.0 pF on each pump node, 0.3 pF on n4
XCW1 n1 VSS cap_cmim w=26u l=26u
XCW2 n2 VSS cap_cmim w=26u l=26u
XCW3 n3 VSS cap_cmim w=26u l=26u
XCW4 n4 VSS cap_cmim w=14u l=14u

.ends pump_core
