comparator and divider noise, an estimate from .noise

.include ../netlist/comparator.sp
.include ../netlist/divider.sp

* ngspice has no periodic noise analysis, so the comparator is frozen in its
* integration phase: CLK high, the input pair's drains held 0.2 V below VDD
* and the latch outputs at VDD through 1 H, which is a short for the
* operating point and open at the frequencies that matter. The input-referred
* white density over the integration time's bandwidth, 1 / (2 t_int), is the
* decision noise; t_int comes from the clocked copy below.
.param vhold={vdd-0.2}
.csparam vhalf={vdd/2} vlatch={vdd-0.02}

* frozen comparator at its trip point
vclkf clkf 0 {vdd}
vreff reff 0 0.6
vtapf tapf 0 dc 0.6 ac 1
xfrozen clkf reff tapf outf vdd 0 comparator
lhp xfrozen.dp holdp 1
lhn xfrozen.dn holdn 1
vhp holdp 0 {vhold}
vhn holdn 0 {vhold}
lop xfrozen.outp holdo 1
lon xfrozen.outn holdo 1
vho holdo 0 {vdd}

* clocked copy for the integration time, inputs balanced
vclk clksrc 0 pulse(0 {vdd} 5n 0.2n 0.2n 24n 50n)
rclk clksrc clk 1k
vrefc refc 0 0.6
xclocked clk refc refc outc vdd 0 comparator

* divider tap from a quiet source, and a copy with 1 uA into the tap for
* its Thevenin resistance
vout vout 0 dc 2.97 ac 1
* SEL low, 3.0 V
xdiv vout tap 0 0 divider
xdivr vout tapr 0 0 divider
itest 0 tapr 1u

vdd vdd 0 {vdd}

* absolute temperature as a node, for 4kTR
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
let boltzmann = 1.380649e-23

* integration time: CLK at half swing to the first 20 mV drop of a latch output
tran 0.02n 40n
meas tran t_clk when v(clk)=vhalf rise=1
meas tran t_latch when v(xclocked.outn)=vlatch fall=1
let t_int_ns = (t_latch - t_clk) * 1e9
meas tran dp_latch find v(xclocked.dp) at=t_latch

* divider: Thevenin resistance, then the density at 1 kHz against 4kTR
op
let r_tap = v(tapr) - v(tap)
let r_tap = r_tap / 1u
let r_tap_kohm = r_tap / 1k
let tkelvin = v(kelvin)
noise v(tap) vout dec 20 100 1g 1
setplot noise1
let s_tap = onoise_spectrum[20]
let s_tap_nv = s_tap * 1e9
let f_tap = frequency[20]
setplot noise2
let v_tap_uv = onoise_total * 1e6
setplot const
let s_expected = sqrt(4 * boltzmann * op1.tkelvin * op1.r_tap)
let rhigh_noise_ratio = noise1.s_tap / s_expected

* comparator: input-referred density, integrated to 1 / (2 t_int)
noise v(xfrozen.dp, xfrozen.dn) vtapf dec 20 1k 10g 1
setplot noise3
let f_eq = 1 / (2 * tran1.t_int_ns * 1e-9)
let s_white = inoise_spectrum[100]
let f_white = frequency[100]
let cumulative = integ(inoise_spectrum * inoise_spectrum)
let below = frequency lt f_eq
let p_total = vecmax(cumulative * below)
let vn_total_uv = sqrt(p_total) * 1e6
let vn_white_uv = s_white * sqrt(f_eq) * 1e6
let vn_vout_mv = vn_total_uv * 4.95e-3
let s_white_nv = s_white * 1e9
let f_eq_mhz = f_eq / 1e6
let dp_at_latch = tran1.dp_latch

echo "t_int_ns = $&tran1.t_int_ns"
echo "dp_at_latch_v = $&tran1.dp_latch"
echo "divider_r_tap_kohm = $&op1.r_tap_kohm"
echo "divider_density_nv = $&noise1.s_tap_nv"
echo "rhigh_noise_ratio = $&const.rhigh_noise_ratio"
echo "divider_tap_noise_uv = $&noise2.v_tap_uv"
echo "comparator_white_nv = $&s_white_nv"
echo "comparator_band_mhz = $&f_eq_mhz"
echo "comparator_noise_white_uv = $&vn_white_uv"
echo "comparator_noise_uv = $&vn_total_uv"
echo "comparator_noise_vout_mv = $&vn_vout_mv"
.endc
.end
