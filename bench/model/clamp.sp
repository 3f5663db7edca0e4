pump_core idle with its plates low, as while EN is low, under the 40 uA load

vdd vdd 0 {vdd}
.csparam supply={vdd}
xcore vdd 0 0 0 0 0 out pump_core
iload out 0 40u

* 1 GOhm from every node to ground: the core's switch gates and wells float in DC
.options rshunt=1e9

.control
set num_threads=1
op
let v_clamp_v = supply - v(out)
echo v_clamp_v = $&v_clamp_v
.endc

.end
