* rhigh divider

.subckt divider VOUT VFB VSS

* ratio 4.956 from five equal units and a short fixed unit, so 0.6 V at the
* tap is 2.974 V at VOUT: the skip-mode mean sits about half a step above
* the threshold, and with ratio 5 it was 3.014 to 3.048 V over the corners
* and up to 3.097 V over 16 seeds (regulation runs of 2026-12-23)
* 5 units of 300 kohm, 1.5 Mohm and 2.0 uA at 3 V (D9)
* equal units: the per-instance head resistance cancels in the ratio (D7)
* 1.5 um wide, 322 um long: 483 um2 a unit, about the area of the 84 short
* units first drawn, and one instance each for simulation time
* top string, 4 units
XRT1 VOUT t1 VSS rhigh w=1.5u l=322u b=0
XRT2 t1 t2 VSS rhigh w=1.5u l=322u b=0
XRT3 t2 t3 VSS rhigh w=1.5u l=322u b=0
XRT4 t3 VFB VSS rhigh w=1.5u l=322u b=0

* bottom string, 1 unit and the short unit
XRB1 VFB b1 VSS rhigh w=1.5u l=322u b=0
* 3.34 kohm, 1.1 % of the bottom string: a fixed part of the ratio, never
* trimmed. Its head resistance does not cancel as the equal units' does.
* Length centres the regulation means at no load and 40 uA over the three
* corners on 3.0 V, without bench shunts on the divider (design review R3):
* at 4.1 um they were 2.981 to 3.012 V, and 0.5 um less raises the ratio
* by 0.122 % (divider bench at tt, 4.9484 against 4.9544)
XRB2 b1 VSS VSS rhigh w=1.5u l=3.6u b=0

* speed-up pair, Ctop/Cbot = 1/4 against Rbot/Rtop = 1/3.95, units of 3.75 pF;
* the strings' own capacitance to substrate adds to the bottom side, so no
* short unit here. Divider bench: 100 ns after a 50 mV step at VOUT the tap is
* within 2.4 to 2.6 % of its step (0.26 mV) at the three corners, and
* reaches 1 % only after about 3 us
* top plates on VFB, away from substrate; 18.8 pF at the tap keeps the
* comparator kickback under a millivolt
XCT1 VFB VOUT cap_cmim w=50u l=50u
XCB1 VFB VSS cap_cmim w=50u l=50u
XCB2 VFB VSS cap_cmim w=50u l=50u
XCB3 VFB VSS cap_cmim w=50u l=50u
XCB4 VFB VSS cap_cmim w=50u l=50u

.ends divider
