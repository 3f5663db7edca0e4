* node shunts of the whole-circuit benches

* The pump core's switch gates (g1, g2, g3, go), the node between the g3
* pull-down pair (m3) and the selected wells (w3, wo, wr) have no DC path
* but off devices and junctions; 1 TOhm from each to ground gives the
* operating point one. No other node is shunted, so the divider's tap is
* the circuit's own (design review R3). 1 GOhm here drained w3 by 0.29 V
* and n4, through wr and go, by 8 mV in 4 us of idling at tt. The core
* extracted from its layout keeps these labelled net names.
.param rshunt_core=1e12
rshunt_g1 xdut.xcore.g1 0 {rshunt_core}
rshunt_g2 xdut.xcore.g2 0 {rshunt_core}
rshunt_g3 xdut.xcore.g3 0 {rshunt_core}
rshunt_go xdut.xcore.go 0 {rshunt_core}
rshunt_m3 xdut.xcore.m3 0 {rshunt_core}
rshunt_w3 xdut.xcore.w3 0 {rshunt_core}
rshunt_wo xdut.xcore.wo 0 {rshunt_core}
rshunt_wr xdut.xcore.wr 0 {rshunt_core}
