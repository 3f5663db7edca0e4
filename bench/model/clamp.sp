pump_core idle with its plates low, as while EN is low, under the 40 uA load

vdd vdd 0 {vdd}
.csparam supply={vdd}
xcore vdd 0 0 0 0 0 out pump_core
iload out 0 40u

* 1 TOhm from each of the core's switch gates and wells to ground, which
* float in DC, and from no other node, as in the whole-circuit benches
rshunt_g1 xcore.g1 0 1e12
rshunt_g2 xcore.g2 0 1e12
rshunt_g3 xcore.g3 0 1e12
rshunt_go xcore.go 0 1e12
rshunt_m3 xcore.m3 0 1e12
rshunt_w3 xcore.w3 0 1e12
rshunt_wo xcore.wo 0 1e12
rshunt_wr xcore.wr 0 1e12

.control
set num_threads=1
op
let v_clamp_v = supply - v(out)
echo v_clamp_v = $&v_clamp_v
.endc

.end
