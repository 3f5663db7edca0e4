* skip-mode idle state at no load
* Every node that holds charge, read from 40 us no-load runs at each corner
* (slow, tt, fast, picked by VDD) once the skip periods had settled: in the
* clock cycle in which the output falls through 25 mV above the level at
* which the next burst starts, 3.6 / 2.5 / 1.5 us before that burst, 2 ns
* before the comparator clock falls, as it stands before the first clock
* edge here. Runs at load use the same state and skip their first 0.5 us.
* The comparator's kickback moves VREF and the divider's tap by a few
* millivolts within a cycle, and the tap settles over microseconds, so the
* divider's string nodes and VREF are set at that phase too. P2 and P4 idle
* high, with ENQ set. The comparator's latch is set to a decision against
* pumping: the operating point otherwise leaves it balanced, and it resolves
* either way.
.ic v(xdut.xcore.n1)={vdd}

* Skip-control outputs in skip mode: ENQ and READY set. The registers'
* state, for the kit cells, is in skip_registers.inc.
.ic v(xdut.enq)={vdd} v(ready)={vdd}
.ic v(xdut.pump)=0 v(xdut.xcompare.outb)={vdd}
.ic v(xdut.xcompare.outp)=0 v(xdut.xcompare.outn)={vdd}
.ic v(vref)={vdd < 1.14 ? 0.5979 : (vdd < 1.26 ? 0.5976 : 0.5972)}
.ic v(vout)={vdd < 1.14 ? 3.0159 : (vdd < 1.26 ? 3.0084 : 3.0021)}
.ic v(xdut.vfb)={vdd < 1.14 ? 0.6027 : (vdd < 1.26 ? 0.6024 : 0.6021)}
.ic v(xdut.xdivider.t1)={vdd < 1.14 ? 2.4093 : (vdd < 1.26 ? 2.4049 : 2.4012)}
.ic v(xdut.xdivider.t2)={vdd < 1.14 ? 1.8057 : (vdd < 1.26 ? 1.8033 : 1.8012)}
.ic v(xdut.xdivider.t3)={vdd < 1.14 ? 1.2039 : (vdd < 1.26 ? 1.2027 : 1.2016)}
.ic v(xdut.xcore.n2)={vdd < 1.14 ? 2.3864 : (vdd < 1.26 ? 2.4176 : 2.4734)}
.ic v(xdut.xcore.n3)={vdd < 1.14 ? 2.3864 : (vdd < 1.26 ? 2.4176 : 2.4734)}
.ic v(xdut.xcore.n4)={vdd < 1.14 ? 3.8531 : (vdd < 1.26 ? 3.8585 : 4.007)}
.ic v(xdut.xcore.w3)={vdd < 1.14 ? 1.6325 : (vdd < 1.26 ? 1.7979 : 2.1487)}
.ic v(xdut.xcore.wo)={vdd < 1.14 ? 2.9253 : (vdd < 1.26 ? 3.0013 : 2.9999)}
.ic v(xdut.xcore.wr)={vdd < 1.14 ? 3.8492 : (vdd < 1.26 ? 3.8566 : 4.006)}

* the clock starts after two idle periods, so that a burst at the first
* clock edge still counts as one after an idle gap
.param clock_delay=110n
