* comparator bench

.include ../netlist/comparator.sp
.include ../netlist/divider.sp

* ramp span at VOUT, 25 mV either side of the threshold at the tap, after
* 6 us for the kickback's mean current to settle on the tap (240 kOhm, 19 pF)
.param vth=2.97 span=0.25 ramp={span} va={vth-span/2} vb={vth-span/2}
.param tset=6u tramp=7.5u
.csparam ratio=4.95 tset={tset} tramp={tramp} tend={tset+2*tramp}
.csparam vhalf={vdd/2}

* one seed of 16 stopped with a too small timestep on the clock input
* under the default trapezoidal method
.options method=gear

* supplies, clock driver apart
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}
vss vss 0 0

* 20 MHz clock, 1 ns edges, 1 kohm source, kit buffer
vclk clksrc 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclk clksrc clkin 1k
* wire to the buffer; without it some runs stopped with a too small
* timestep at this node
cclk clkin 0 20f
xbuf clk clkin vddk vss sg13g2_buf_2

* VREF from 10 kohm
vref ref 0 0.6
xrref ref inp vss rhigh w=1u l=6.64u b=0

* VOUT: ramp up and down, or overdrive steps, 100 ohm source
vbase src1 0 pwl(0 {va} 1.02u {va} 1.021u {vb} 2.02u {vb} 2.021u {va})
vramp src src1 pwl(0 0 {tset} 0 {tset+tramp} {ramp} {tset+2*tramp} 0)
xrs src vout vss rhigh w=10u l=0.6u b=0
* SEL low, 3.0 V
xdiv vout inn vss vss divider

xdut clk inp inn out vddc vss comparator

.control
set num_threads=1
save clk out inp inn vout vddc#branch

* trip points, ramp 0.34 mV a cycle at the tap
tran 0.1n $&tend 0 0.5n
let t_ramp = tset + 0.1u
let t_down = tset + tramp + 0.1u
meas tran out_start find v(out) at=$&t_ramp
meas tran out_turn find v(out) at=$&t_down
let skip = (time lt t_ramp) + (v(out) gt vhalf)
let t_fall = vecmin(time + 1*skip)
let skip = (time lt t_down) + (v(out) lt vhalf)
let t_rise = vecmin(time + 1*skip)
* both trips must lie on their own ramp, or the figures mean nothing
let valid = (out_start gt vhalf) * (t_fall lt t_down) * (out_turn lt vhalf) * (t_rise lt tend)
if valid < 1
  echo "error: no trip point on one of the ramps, offset outside 25 mV"
  let vos_mv = 1/valid
end
let e_fall = 5n + floor((t_fall - 5n)/50n)*50n
let e_rise = 5n + floor((t_rise - 5n)/50n)*50n
let w = (time gt e_fall-3n) * (time lt e_fall)
let d_up = mean(w*(v(inn)-v(inp)))/mean(w)
let vout_up = mean(w*v(vout))/mean(w)
let w = (time gt e_rise-3n) * (time lt e_rise)
let d_dn = mean(w*(v(inn)-v(inp)))/mean(w)
let vout_dn = mean(w*v(vout))/mean(w)
let vos_mv = 500*(d_up+d_dn)
let hyst_mv = 500*(d_up-d_dn)
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"

* supply power over the ramps' whole cycles
let t_from = tset + 5n
let t_to = tend + 5n - 50n
let w = (time gt t_from) * (time lt t_to)
let q = integ(w*i(vddc))
let pwr_uw = -q[length(q)-1]/(t_to - t_from)*vhalf*2e6
echo "pwr_uw = $&pwr_uw"

* 1 mV either side of the mean trip point
let v_lo = (vout_up+vout_dn)/2 - ratio*1m
let v_hi = (vout_up+vout_dn)/2 + ratio*1m
alterparam ramp = 0
alterparam va = $&v_lo
alterparam vb = $&v_hi
reset
tran 0.1n 3u 0 0.2n

* kickback, steady input
let w = (time gt 0.5u) * (time lt 1u)
let kick_p = vecmax(w*v(inp)) - vecmin(v(inp) + 10*(1-w))
let kick_n = vecmax(w*v(inn)) - vecmin(v(inn) + 10*(1-w))
let kick_mv = 1000*max(kick_p, kick_n)
echo "kick_mv = $&kick_mv"

* decision time, CLK rising to OUT at 10 % or 90 %
let t_clk1 = vecmin(time + 1*((time lt 1.03u) + (v(clk) lt vhalf)))
let t_out1 = vecmin(time + 1*((time lt 1.03u) + (v(out) gt 0.2*vhalf)))
let t_clk2 = vecmin(time + 1*((time lt 2.03u) + (v(clk) lt vhalf)))
let t_out2 = vecmin(time + 1*((time lt 2.03u) + (v(out) lt 1.8*vhalf)))
let t_decide_ns = 1e9*max(t_out1-t_clk1, t_out2-t_clk2)
* Three microseconds from the operating point leave the kickback's mean
* shift of the tap unsettled, so at 1 mV the comparator may not decide
* within a step; the figure is then left out rather than printed as 1 s.
if t_decide_ns < 1000
  echo "t_decide_ns = $&t_decide_ns"
else
  echo "note: no decision within a step at 1 mV of overdrive; t_decide_ns not measured"
end
.endc

.end
