* skip-mode idle state, phase 2, output just under its 2.97 V threshold
.ic v(vout)=2.965 v(xdut.vfb)=0.5992
.ic v(xdut.xcore.n1)={vdd} v(xdut.xcore.n2)={3.0-vdd/2} v(xdut.xcore.n3)={3.0-vdd/2} v(xdut.xcore.n4)={3.0+vdd}
