* one-pulse stimulus, load and open-circuit core

* skip pulses every 250 ns, the last one measured
.param tr=1.5n tph=25n per=250n t0=100n npulse=6
.param tlast={t0+(npulse-1)*per}
.csparam tlast={t0+(npulse-1)*per} per={per} tph={tph} supply={vdd}

* flying and wire-load capacitance as drawn in pump_core
.csparam cfly={3*(74*74*cap_carea+4*74*40e-18)} cwire={26*26*cap_carea+4*26*40e-18}

* plate edge offsets, rising clock (A) and falling clock (B)
* P2 and P4 move first at both edges, P1 and P3 0.5 ns later: this order gave
* the least reverse charge at slow.
.param d1r=0.5n d2f=0 d3r=0.5n d4f=0
.param d1f=0.5n d2r=0 d3f=0.5n d4r=0

* supply
Vdd vdd 0 {vdd}

* plate sources through 30 ohm
Vp1 s1 0 PULSE(0 {vdd} {t0+d1r} {tr} {tr} {tph-tr+d1f-d1r} {per})
Vp2 s2 0 PULSE({vdd} 0 {t0+d2f} {tr} {tr} {tph-tr+d2r-d2f} {per})
Vp3 s3 0 PULSE(0 {vdd} {t0+d3r} {tr} {tr} {tph-tr+d3f-d3r} {per})
Vp4 s4 0 PULSE({vdd} 0 {t0+d4f} {tr} {tr} {tph-tr+d4r-d4f} {per})
Rp1 s1 p1 30
Rp2 s2 p2 30
Rp3 s3 p3 30
Rp4 s4 p4 30

* core under test
Xdut vdd 0 p1 p2 p3 p4 vod pump_core
Vout vod vo 0

* off-core load, 200 pF and 40 uA
XCL vo 0 cap_cmim w=365u l=365u
Iload vo 0 40u

* hold near 3.0 V between pulses
Vhold vh 0 3.04
Rhold vh vo 1k

* open-circuit core, clocked at 20 MHz
Vq1 t1 0 PULSE(0 {vdd} {10n+d1r} {tr} {tr} {tph-tr+d1f-d1r} 50n)
Vq2 t2 0 PULSE({vdd} 0 {10n+d2f} {tr} {tr} {tph-tr+d2r-d2f} 50n)
Vq3 t3 0 PULSE(0 {vdd} {10n+d3r} {tr} {tr} {tph-tr+d3f-d3r} 50n)
Vq4 t4 0 PULSE({vdd} 0 {10n+d4f} {tr} {tr} {tph-tr+d4r-d4f} 50n)
Rq1 t1 q1 30
Rq2 t2 q2 30
Rq3 t3 q3 30
Rq4 t4 q4 30
Xoc vdd 0 q1 q2 q3 q4 voc pump_core
XCO voc 0 cap_cmim w=40u l=40u

* skip-mode idle state, phase 2
.ic v(vo)=3.0 v(xdut.n1)={vdd} v(xdut.n2)={3.0-vdd/2} v(xdut.n3)={3.0-vdd/2} v(xdut.n4)={3.0+vdd}
.ic v(voc)={4*vdd} v(xoc.n1)={vdd} v(xoc.n2)={3*vdd} v(xoc.n3)={3*vdd} v(xoc.n4)={5*vdd}

* let the op take the .ic state
* The core's gate and well nodes float in DC and the op fails without it.
.options rshunt=1e12
