* whole-circuit stimulus and load

* 20 MHz clock with 1 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 1n 1n 24n 50n)
rclock clock_source clk 1k

* 0.6 V reference through 10 kOhm
vref ref_source 0 0.6
rref ref_source vref 10k

* 200 pF output load and current sink
cload vout 0 200p
vsense vout sink 0
iload sink 0 {iload}

* READY into a logic input and its wire
cready ready 0 5f

* operating point: the core's floating gates and wells, and no other node
.include shunts.inc
