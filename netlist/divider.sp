* rhigh divider

.subckt divider VOUT VFB VSS

* ratio 5 from five equal units, so 0.6 V at the tap is 3.0 V at VOUT
* 5 units of 300 kohm, 1.5 Mohm and 2.0 uA at 3 V (D9)
* equal units: the per-instance head resistance cancels in the ratio (D7)
* 1.5 um wide, 322 um long: 483 um2 a unit, about the area of the 84 short
* units first drawn, and one instance each for simulation time
* top string, 4 units
XRT1 VOUT t1 VSS rhigh w=1.5u l=322u b=0
XRT2 t1 t2 VSS rhigh w=1.5u l=322u b=0
XRT3 t2 t3 VSS rhigh w=1.5u l=322u b=0
XRT4 t3 VFB VSS rhigh w=1.5u l=322u b=0

* bottom string, 1 unit
XRB1 VFB VSS VSS rhigh w=1.5u l=322u b=0

* speed-up pair, Ctop/Cbot = Rbot/Rtop = 1/4, units of 3.75 pF
* top plates on VFB, away from substrate; 18.8 pF at the tap keeps the
* comparator kickback under a millivolt
XCT1 VFB VOUT cap_cmim w=50u l=50u
XCB1 VFB VSS cap_cmim w=50u l=50u
XCB2 VFB VSS cap_cmim w=50u l=50u
XCB3 VFB VSS cap_cmim w=50u l=50u
XCB4 VFB VSS cap_cmim w=50u l=50u

.ends divider
