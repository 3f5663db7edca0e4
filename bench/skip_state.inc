* skip-mode idle state, phase 2, output at its threshold
.ic v(vout)=2.98 v(xdut.vfb)=0.602
.ic v(xdut.xcore.n1)={vdd} v(xdut.xcore.n2)={3.0-vdd/2} v(xdut.xcore.n3)={3.0-vdd/2} v(xdut.xcore.n4)={3.0+vdd}
