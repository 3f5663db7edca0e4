* skip-mode state of the skip-control logic's kit cells

* Skip-control registers in skip mode: EN synchronised, ENQ set, the last
* decision above threshold, no run below it, and READY set. The .ic reaches each register's
* slave latch (net5, its complement net2, in the kit's flip-flop), since one
* on the output alone leaves the latch balanced; the clock idles low, so the
* slave holds. The stock flow keeps the register's name in its cell's name
* (enq$_DFF_PN0_) but renames the nets behind its port buffers (net4), so the
* netlist generator names each register's instance after the register, and
* fails if one of these nodes is missing. A deck that co-simulates the
* logic leaves this file out: ngspice stops on an .ic at a missing node.
.ic v(xdut.xclock.xlogic.xen_meta.net5)={vdd} v(xdut.xclock.xlogic.xen_meta.net2)=0
.ic v(xdut.xclock.xlogic.xen_sync.net5)={vdd} v(xdut.xclock.xlogic.xen_sync.net2)=0
.ic v(xdut.xclock.xlogic.xenq.net5)={vdd} v(xdut.xclock.xlogic.xenq.net2)=0
.ic v(xdut.xclock.xlogic.xabove.net5)={vdd} v(xdut.xclock.xlogic.xabove.net2)=0
.ic v(xdut.xclock.xlogic.xbelow_1_.net5)=0 v(xdut.xclock.xlogic.xbelow_1_.net2)={vdd}
.ic v(xdut.xclock.xlogic.xbelow_2_.net5)=0 v(xdut.xclock.xlogic.xbelow_2_.net2)={vdd}
.ic v(xdut.xclock.xlogic.xready.net5)={vdd} v(xdut.xclock.xlogic.xready.net2)=0
