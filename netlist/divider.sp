* rhigh divider

.subckt divider VOUT VFB SEL VSS

* SEL at the switch's gate, driven rail to rail by a kit buffer in the top
* cell: low for 3.0 V (ratio 4.956), high for 3.3 V (ratio 5.456, design
* review D18)

* ratio 4.956 from five equal units and a short fixed unit, so 0.6 V at the
* tap is 2.974 V at VOUT: the skip-mode mean sits about half a step above
* the threshold, and with ratio 5 it was 3.014 to 3.048 V over the corners
* and up to 3.097 V over 16 seeds (regulation runs of 2026-12-23)
* 5 units of 300 kohm, 1.5 Mohm and 2.0 uA at 3 V (D9)
* equal units: the per-instance head resistance cancels in the ratio (D7)
* 2 um wide, 432 um long: 864 um2 a unit. At 1.5 x 322 um (483 um2) the
* ratio's sigma was 0.209 % over one set of 16 seeds and 0.258 % over the
* next, against the 0.22 % that the window allows; 1.79 x the area gave
* 0.192 % (divider bench at tt, 16 seeds, doc/failures/divider_ratio_sigma.md).
* One instance each, for simulation time
* top string, 4 units
XRT1 VOUT t1 VSS rhigh w=2u l=432u b=0
XRT2 t1 t2 VSS rhigh w=2u l=432u b=0
XRT3 t2 t3 VSS rhigh w=2u l=432u b=0
XRT4 t3 VFB VSS rhigh w=2u l=432u b=0

* bottom string, 1 unit and the short unit
XRB1 VFB b1 VSS rhigh w=2u l=432u b=0
* 3.3 kohm, 1.1 % of the bottom string: a fixed part of the ratio, never
* trimmed. Its head resistance does not cancel as the equal units' does.
* Length centres the regulation means at no load and 40 uA over the three
* corners on 3.0 V, without bench shunts on the divider (design review R3):
* at 1.5 um wide, 4.1 um gave 2.981 to 3.012 V and 3.6 um (ratio 4.9544 at
* tt) centred them; at 2 um wide, 4.85 um gives 4.9546 (4.8 um 4.9550,
* 4.2 um 4.9605: divider bench at tt)
XRB2 b1 VSS VSS rhigh w=2u l=4.85u b=0

* speed-up pair: Ctop 51 um square (3.9 pF) over Cbot four 50 um squares
* (15 pF, 3.75 pF a unit). The strings' own capacitance to substrate adds
* to the bottom side: with a 50 um Ctop the wider units and the third string
* left the tap 5.1 to 5.5 % short of a 50 mV step 100 ns after it (2.4 to
* 2.6 % before them), and a start-up at slow and 1.32 V overshot to 3.23 V
* (3.11 V before; stress bench). 51 um gives 2.2 / 2.3 / 2.6 % short at
* slow / tt / fast at SEL low and 0.9 to 1.0 % short at SEL high; 51.5 um
* is 0.3 % over at SEL high, and an over-compensated tap runs ahead of
* VOUT (divider bench, 2026-12-25). The tap reaches 1 % of the step only
* after about 3 us.
* top plates on VFB, away from substrate; 18.9 pF at the tap keeps the
* comparator kickback under a millivolt
XCT1 VFB VOUT cap_cmim w=51u l=51u
XCB1 VFB VSS cap_cmim w=50u l=50u
XCB2 VFB VSS cap_cmim w=50u l=50u
XCB3 VFB VSS cap_cmim w=50u l=50u
XCB4 VFB VSS cap_cmim w=50u l=50u

* Second level: a third string of 8 equal units from the tap to the switch
* node sw, and the switch from sw to VSS. Rb || 8 units = 0.8977 units puts
* the ratio at 1 + 4 / 0.8977 = 5.456, so 0.6 V at the tap is 3.274 V, the
* same 26 mV below 3.3 V as 2.974 V is below 3.0 V. Equal units: their head
* resistance cancels against the top string's as the bottom unit's does.
* 0.25 uA through this string at SEL high
XRP1 VFB p1 VSS rhigh w=2u l=432u b=0
XRP2 p1 p2 VSS rhigh w=2u l=432u b=0
XRP3 p2 p3 VSS rhigh w=2u l=432u b=0
XRP4 p3 p4 VSS rhigh w=2u l=432u b=0
XRP5 p4 p5 VSS rhigh w=2u l=432u b=0
XRP6 p5 p6 VSS rhigh w=2u l=432u b=0
XRP7 p6 p7 VSS rhigh w=2u l=432u b=0
XRP8 p7 sw VSS rhigh w=2u l=432u b=0
* Switched speed-up capacitor, half a unit (1.88 pF, 35.4 um square): with
* the strings' capacitance it leaves the tap's fast part 0.9 to 1.0 % short
* at SEL high against Rt/Rb 4.456, as the pair is short at SEL low. Top
* plate on the tap. While SEL is low its bottom plate follows the
* tap through the string, so it holds no charge; SEL rising pulls that plate
* to VSS and shares the tap down at once, 0.6 V to about 0.545 V, the tap's
* level at 3.0 V out under the new ratio (D18).
XCS VFB sw cap_cmim w=35.4u l=35.4u
* hv NMOS switch, gate at VDD or VSS (kit buffer at the top). An lv NMOS
* leaked 29 nA (1 x 1 um) at fast and 125 C with its gate at VSS, drawn from
* the tap through the string: 2 x 0.5 um took the ratio at SEL low 1.5 %
* high, and two 1 x 1 um in series 0.28 % (divider bench, fast; design
* review D22, doc/failures/divider_switch_leakage.md). This hv device leaks
* 0.12 nA there, under 0.01 % of the ratio, and with 1.08 V on its gate at
* slow and -40 C is 2.5 kohm: 0.6 mV at 0.25 uA, 0.01 % of the ratio at SEL
* high. The switched capacitor settles through it in 5 ns
XMS sw SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends divider
