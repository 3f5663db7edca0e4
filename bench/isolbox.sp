purepump with the isolbox junctions, through start-up, disable and restart
.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/divider.sp
.include ../netlist/comparator.sp
.include ../build/pump_core_isolbox.sp

.param iload=40u

* logic on kit cells
.param logic_kit=1 logic_skip=0

* top cell with the isolbox core
* The same as purepump, with the deep n-well substrate junctions on port BN.
.subckt purepump_isolbox VDD VSS CLK EN SEL VREF VOUT READY BN
xsel sel_b SEL VDD VSS sg13g2_buf_1
xclock CLK EN pump gclk enq cmpclk READY VDD VSS clock_gate
xphase gclk enq p1 p2 p3 p4 VDD VSS nov_gen
xcore VDD VSS p1 p2 p3 p4 VOUT BN pump_core_isolbox
xdivider VOUT vfb sel_b VSS divider
xcompare cmpclk VREF vfb pump VDD VSS comparator
.ends

* supply
vdd vdd 0 {vdd}

* 20 MHz clock with 1 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock_source clk 1k

* 0.6 V reference through 10 kOhm
vref ref_source 0 0.6
rref ref_source vref 10k

* enable: start-up, disable at 10 us, restart at 24 us, as the stress bench
* EN is low for the first 2 ns, before the first clock edge, to clear the
* skip-control registers.
ven enable_source 0 pwl(0 0 2n 0 2.1n {vdd} 10u {vdd} 10.001u 0 24u 0 24.001u {vdd})
ren enable_source en 1k

* circuit, substrate of the deep n-wells through an ammeter
* SEL low: 3.0 V, the level of the stress rows that this run follows
xdut vdd 0 clk en 0 vref vout ready bn purepump_isolbox
vsub bn 0 0

* 200 pF output load and current sink
cload vout 0 200p
iload vout 0 {iload}

* READY into a logic input and its wire
cready ready 0 5f

* discharged output, supply already up
.ic v(vout)=0

* operating point: the core's floating gates and wells, and no other node,
* as in the whole-circuit benches (design review R3)
.include shunts.inc

.control
set num_threads=1
save v(vout) v(vdd) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.p1) i(vsub)
tran 0.2n 28u

* deep n-well against the substrate, most forward bias of each well
meas tran vdd_min min v(vdd)
meas tran n1_min min v(xdut.xcore.n1)
meas tran n2_min min v(xdut.xcore.n2)
meas tran p1_min min v(xdut.p1)
let dnw_forward_vdd_v = -vdd_min
let dnw_forward_n1_v = -n1_min
let dnw_forward_n2_v = -n2_min
echo dnw_forward_vdd_v = $&dnw_forward_vdd_v
echo dnw_forward_n1_v = $&dnw_forward_n1_v
echo dnw_forward_n2_v = $&dnw_forward_n2_v
let dnw_forward_p1_v = -p1_min
echo dnw_forward_p1_v = $&dnw_forward_p1_v

* substrate current of the deep n-wells, either way
* Mostly displacement current of the junctions as the wells swing; whether a
* junction conducts forward is told by the voltages above.
meas tran isub_max max i(vsub)
meas tran isub_min min i(vsub)
let isub_peak_ua = 1e6 * (isub_max - isub_min + abs(isub_max + isub_min)) / 2
echo isub_peak_ua = $&isub_peak_ua
meas tran vout_end_v find v(vout) at=28u
.endc

.end
