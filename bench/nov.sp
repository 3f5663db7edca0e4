* Clock gate and plate drivers

.include ../netlist/clock_gate.sp
.include ../build/logic/skip_ctrl.sp
.include ../netlist/skip_ctrl_cosim.sp
.include ../netlist/nov_gen.sp
.include ../netlist/comparator.sp

* timeline: EN up, one skipped pulse, EN down in phase 2, EN up in phase 1
* The EN synchroniser passes the first pulse at the third rising clock edge
* after EN rises (160 ns, and 460 ns after the restart); the plate edges are
* measured in the second pulse after the restart.
* logic on kit cells
.param logic_kit=1 logic_skip=0

.param ten_on=40n tskip=190n tresume=240n ten_off=295n ten_back=315n
.param tcycle=505n tend=560n
.csparam ten_off={ten_off} ten_back={ten_back} tcycle={tcycle} tend={tend} vsup={vdd}
.csparam tidle={tskip+15n} carea={cap_carea}

* supplies, one per block
vdrv vdrv 0 {vdd}
vlogic vlogic 0 {vdd}
vcmp vcmp 0 {vdd}

* 20 MHz clock with 1 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock_source clk 1k

* enable through 1 kOhm
ven en_source 0 pwl(0 0 {ten_on} 0 {ten_on+1n} {vdd} {ten_off} {vdd} {ten_off+1n} 0
+ {ten_back} 0 {ten_back+1n} {vdd})
ren en_source en 1k

* pump request through 10 kOhm, changed only while the clock is low
vpump pump_source 0 pwl(0 {vdd} {tskip} {vdd} {tskip+1n} 0 {tresume} 0 {tresume+1n} {vdd})
rpump pump_source pump 10k

* blocks
xgate clk en pump gclk enq cmpclk ready vlogic 0 clock_gate
cready ready 0 5f
xphase gclk enq p1 p2 p3 p4 vdrv 0 nov_gen

* comparator as the clock's load, deciding high
vinp inp_source 0 0.6
rinp inp_source inp 10k
vinn inn_source 0 0.55
rinn inn_source inn 300k
xcompare cmpclk inp inn cmpout vcmp 0 comparator

* plate loads
* 24 pF flying capacitor in three units and 1 pF of wire on P1 to P3
xc1a p1 0 cap_cmim w=73.03u l=73.03u
xc1b p1 0 cap_cmim w=73.03u l=73.03u
xc1c p1 0 cap_cmim w=73.03u l=73.03u
xc1w p1 0 cap_cmim w=25.82u l=25.82u
xc2a p2 0 cap_cmim w=73.03u l=73.03u
xc2b p2 0 cap_cmim w=73.03u l=73.03u
xc2c p2 0 cap_cmim w=73.03u l=73.03u
xc2w p2 0 cap_cmim w=25.82u l=25.82u
xc3a p3 0 cap_cmim w=73.03u l=73.03u
xc3b p3 0 cap_cmim w=73.03u l=73.03u
xc3c p3 0 cap_cmim w=73.03u l=73.03u
xc3w p3 0 cap_cmim w=25.82u l=25.82u
* 4.1 pF bootstrap capacitor on P4, C4 of pump_core
xc4 p4 0 cap_cmim w=52u l=52u

.control
set num_threads=1
save clk en gclk enq cmpclk p1 p2 p3 p4 i(vdrv) i(vlogic)
tran 0.1n $&tend

let lo = 0.1 * vsup
let mid = 0.5 * vsup
let hi = 0.9 * vsup
let tcyc = tcycle
let tfall = tcycle + 25n

* plate edges, 10-90 %
foreach plate p1 p2 p3 p4
  meas tran tr trig v($plate) val=$&lo td=$&tcyc rise=1 targ v($plate) val=$&hi td=$&tcyc rise=1
  meas tran tf trig v($plate) val=$&hi td=$&tcyc fall=1 targ v($plate) val=$&lo td=$&tcyc fall=1
  let tr_ns = tr * 1e9
  let tf_ns = tf * 1e9
  echo t_rise_{$plate}_ns = $&tr_ns
  echo t_fall_{$plate}_ns = $&tf_ns
end

* opposite plate edges at 50 %
meas tran t1f when v(p1)=$&mid td=$&tfall fall=1
meas tran t3f when v(p3)=$&mid td=$&tfall fall=1
meas tran t2r when v(p2)=$&mid td=$&tfall rise=1
meas tran t2f when v(p2)=$&mid td=$&tcyc fall=1
meas tran t1r when v(p1)=$&mid td=$&tcyc rise=1
meas tran t3r when v(p3)=$&mid td=$&tcyc rise=1
let sep_12_ns = (t2r - t1f) * 1e9
let sep_32_ns = (t2r - t3f) * 1e9
let sep_21_ns = (t1r - t2f) * 1e9
let sep_23_ns = (t3r - t2f) * 1e9
echo sep_12_ns = $&sep_12_ns
echo sep_32_ns = $&sep_32_ns
echo sep_21_ns = $&sep_21_ns
echo sep_23_ns = $&sep_23_ns
* largest separation of either sign, max(a, b) = (a + b + |a - b|) / 2
let sa = (abs(sep_12_ns) + abs(sep_32_ns) + abs(abs(sep_12_ns) - abs(sep_32_ns))) / 2
let sb = (abs(sep_21_ns) + abs(sep_23_ns) + abs(abs(sep_21_ns) - abs(sep_23_ns))) / 2
let sep_max_ns = (sa + sb + abs(sa - sb)) / 2
echo sep_max_ns = $&sep_max_ns

* P4 against P2
meas tran t4r when v(p4)=$&mid td=$&tfall rise=1
let lag_p4_ns = (t4r - t2r) * 1e9
echo lag_p4_ns = $&lag_p4_ns

* comparator clock after the falling clock at the pin
meas tran tclk when v(clk)=$&mid td=$&tfall fall=1
meas tran tcmp when v(cmpclk)=$&mid td=$&tfall rise=1
let cmp_delay_ns = (tcmp - tclk) * 1e9
echo cmp_delay_ns = $&cmp_delay_ns

* supply charge in one pumping cycle
let tend_cyc = tcycle + 50n
meas tran qdrv integ i(vdrv) from=$&tcyc to=$&tend_cyc
meas tran qlogic integ i(vlogic) from=$&tcyc to=$&tend_cyc
let q_drv_pc = -qdrv * 1e12
let q_logic_pc = -qlogic * 1e12
let q_plates_pc = (3 * 3 * 73.03 * 73.03 + 3 * 25.82 * 25.82 + 31.62 * 31.62) * carea * vsup * 1e12
echo q_drv_pc = $&q_drv_pc
echo q_plates_pc = $&q_plates_pc
echo q_logic_pc = $&q_logic_pc

* clock gate charge in a skipped cycle
let tidle_end = tidle + 50n
meas tran qidle integ i(vlogic) from=$&tidle to=$&tidle_end
let q_logic_idle_pc = -qidle * 1e12
echo q_logic_idle_pc = $&q_logic_idle_pc

* P2 and P4 while ENQ is low, after their own fall
meas tran tenq_f when v(enq)=$&mid td=$&ten_off fall=1
meas tran tenq_r when v(enq)=$&mid td=$&ten_back rise=1
meas tran ten_f when v(en)=$&mid td=$&ten_off fall=1
let enq_delay_ns = (tenq_f - ten_f) * 1e9
echo enq_delay_ns = $&enq_delay_ns
let tp4_from = tenq_f + 5n
meas tran p4_late max v(p4) from=$&tp4_from to=$&tenq_r
meas tran tenq_first when v(enq)=$&mid rise=1
meas tran p4_start max v(p4) from=5n to=$&tenq_first
let p4_max_while_disabled_v = p4_late
if p4_start > p4_late
  let p4_max_while_disabled_v = p4_start
end
echo p4_max_while_disabled_v = $&p4_max_while_disabled_v
meas tran p2_late max v(p2) from=$&tp4_from to=$&tenq_r
meas tran p2_start max v(p2) from=5n to=$&tenq_first
let p2_max_while_disabled_v = p2_late
if p2_start > p2_late
  let p2_max_while_disabled_v = p2_start
end
echo p2_max_while_disabled_v = $&p2_max_while_disabled_v
meas tran p4_fall when v(p4)=$&mid td=$&ten_off fall=1
let p4_off_delay_ns = (p4_fall - ten_f) * 1e9
echo p4_off_delay_ns = $&p4_off_delay_ns

* gated pulses, whole and runt
let g = v(gclk)
let n = length(g)
let above_mid = g gt mid
let above_lo = g gt lo
let above_hi = g gt hi
let rises_mid = above_mid[1,n-1] gt above_mid[0,n-2]
let rises_lo = above_lo[1,n-1] gt above_lo[0,n-2]
let rises_hi = above_hi[1,n-1] gt above_hi[0,n-2]
let gclk_pulses = mean(rises_mid) * (n - 1)
let gclk_runts = mean(rises_lo) * (n - 1) - mean(rises_hi) * (n - 1)
echo gclk_pulses = $&gclk_pulses
echo gclk_runts = $&gclk_runts
.endc

.end
