* The cells of bench pulse
* pump_core
.subckt pump_core VDD VSS P1 P2 P3 P4 VOUT
XMS1 VDD g1 n1 VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMP1 g1 n1 n2 n2 sg13_hv_pmos w=4u l=0.45u ng=1
XMN1 g1 n1 VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMS2 n1 g2 n2 VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMP2 g2 n2 n3 n3 sg13_hv_pmos w=4u l=0.45u ng=1
XMN2 g2 n2 n1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMS3 n3 g3 n2 w3 sg13_hv_pmos w=60u l=0.45u ng=6
XMP3 g3 n2 n3 n3 sg13_hv_pmos w=4u l=0.45u ng=1
XMN3 g3 n2 n1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMW3A w3 n3 n2 w3 sg13_hv_pmos w=2u l=0.45u ng=1
XMW3B w3 n2 n3 w3 sg13_hv_pmos w=2u l=0.45u ng=1
XMO VOUT go n3 wo sg13_hv_pmos w=60u l=0.45u ng=6
XMPO go n3 n4 n4 sg13_hv_pmos w=4u l=0.45u ng=1
XMNO go n3 n2 VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMWOA wo VOUT n3 wo sg13_hv_pmos w=2u l=0.45u ng=1
XMWOB wo n3 VOUT wo sg13_hv_pmos w=2u l=0.45u ng=1
XMR n4 go VOUT wr sg13_hv_pmos w=2u l=0.45u ng=1
XMWRA wr VOUT n4 wr sg13_hv_pmos w=1u l=0.45u ng=1
XMWRB wr n4 VOUT wr sg13_hv_pmos w=1u l=0.45u ng=1
XMD1 VDD VDD n1 VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMD2 n1 n1 n2 VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMD3 n3 n3 VOUT VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMC2 VDD VDD n2 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMC3 VDD VDD n3 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCO VDD VDD VOUT VSS sg13_hv_nmos w=10u l=0.45u ng=2
XC1A n1 P1 cap_cmim w=70u l=70u
XC1B n1 P1 cap_cmim w=70u l=70u
XC1C n1 P1 cap_cmim w=70u l=70u
XC2A n2 P2 cap_cmim w=70u l=70u
XC2B n2 P2 cap_cmim w=70u l=70u
XC2C n2 P2 cap_cmim w=70u l=70u
XC3A n3 P3 cap_cmim w=70u l=70u
XC3B n3 P3 cap_cmim w=70u l=70u
XC3C n3 P3 cap_cmim w=70u l=70u
XC4 n4 P4 cap_cmim w=32u l=32u
XCW1 n1 VSS cap_cmim w=26u l=26u
XCW2 n2 VSS cap_cmim w=26u l=26u
XCW3 n3 VSS cap_cmim w=26u l=26u
XCW4 n4 VSS cap_cmim w=14u l=14u
.ends pump_core
