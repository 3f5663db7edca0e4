* whole-circuit fixture

.include stimulus.inc

* supply
vdd vdd 0 {vdd}

* circuit
xdut vdd 0 clk en sel vref vout ready purepump
