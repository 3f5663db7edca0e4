* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice
.param tr=1.5n tph=25n per=250n t0=100n npulse=6
.param tlast={t0+(npulse-1)*per}
.param d1r=0 d2f=0 d3r=0 d4f=0
.param d1f=0 d2r=0 d3f=0 d4r=0
Vdd vdd 0 {vdd}
Vp1 s1 0 PULSE(0 {vdd} {t0+d1r} {tr} {tr} {tph-tr+d1f-d1r} {per})
Vp2 s2 0 PULSE({vdd} 0 {t0+d2f} {tr} {tr} {tph-tr+d2r-d2f} {per})
Vp3 s3 0 PULSE(0 {vdd} {t0+d3r} {tr} {tr} {tph-tr+d3f-d3r} {per})
Vp4 s4 0 PULSE({vdd} 0 {t0+d4f} {tr} {tr} {tph-tr+d4r-d4f} {per})
Rp1 s1 p1 30
Rp2 s2 p2 30
Rp3 s3 p3 30
Rp4 s4 p4 30
Xdut vdd 0 p1 p2 p3 p4 vod pump_core
Vout vod vo 0
XCL vo 0 cap_cmim w=365u l=365u
Iload vo 0 40u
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
.ic v(vo)=3.0 v(xdut.n1)={vdd} v(xdut.n2)=2.4 v(xdut.n3)=2.4 v(xdut.n4)={3.0+vdd}
.control
set num_threads=1
save vdd vo vod v(p1) v(p2) v(p3) v(p4) i(vout) voc
save xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.g1 xdut.g2 xdut.g3 xdut.go xdut.w3 xdut.wo xdut.wr
save @n.xdut.xms1.nsg13_hv_nmos[ids] @n.xdut.xms2.nsg13_hv_nmos[ids]
save @n.xdut.xms3.nsg13_hv_pmos[ids] @n.xdut.xmo.nsg13_hv_pmos[ids]
tran 0.05n 4u
let tw1 = tlast - 5n
let tw2 = tlast + per - 5n
meas tran q_out integ i(vout) from=$&tw1 to=$&tw2
let q_out_pc = q_out * 1e12
echo q_out_pc = $&q_out_pc
let ims1 = @n.xdut.xms1.nsg13_hv_nmos[ids]
let ims2 = @n.xdut.xms2.nsg13_hv_nmos[ids]
let ims3 = -@n.xdut.xms3.nsg13_hv_pmos[ids]
let imo = -@n.xdut.xmo.nsg13_hv_pmos[ids]
let rms1 = (abs(ims1) - ims1) / 2
let rms2 = (abs(ims2) - ims2) / 2
let rms3 = (abs(ims3) - ims3) / 2
let rmo = (abs(imo) - imo) / 2
meas tran q_fwd_mo integ imo from=$&tw1 to=$&tw2
meas tran q_rev_mo integ rmo from=$&tw1 to=$&tw2
meas tran q_rev_ms1 integ rms1 from=$&tw1 to=$&tw2
meas tran q_rev_ms2 integ rms2 from=$&tw1 to=$&tw2
meas tran q_rev_ms3 integ rms3 from=$&tw1 to=$&tw2
let q_mo_pc = q_fwd_mo * 1e12
let q_rev_mo_pc = q_rev_mo * 1e12
let q_rev_ms1_pc = q_rev_ms1 * 1e12
let q_rev_ms2_pc = q_rev_ms2 * 1e12
let q_rev_ms3_pc = q_rev_ms3 * 1e12
echo q_mo_pc = $&q_mo_pc
echo q_rev_mo_pc = $&q_rev_mo_pc
echo q_rev_ms1_pc = $&q_rev_ms1_pc
echo q_rev_ms2_pc = $&q_rev_ms2_pc
echo q_rev_ms3_pc = $&q_rev_ms3_pc
let tb1 = tlast + tph - 0.5n
let tb2 = tlast + 2 * tph - 0.5n
meas tran vn1_b find v(xdut.n1) at=$&tb1
meas tran vn2_b find v(xdut.n2) at=$&tb1
meas tran vn3_b find v(xdut.n3) at=$&tb1
meas tran vo_b find v(vod) at=$&tb1
meas tran vn1_c find v(xdut.n1) at=$&tb2
meas tran vn2_c find v(xdut.n2) at=$&tb2
meas tran vn3_c find v(xdut.n3) at=$&tb2
let vsw_ms1_v = vdd - vn1_c
let vsw_ms2_v = vn1_b - vn2_b
let vsw_ms3_v = vn2_c - vn3_c
let vso_v = vn3_b - vo_b
echo vsw_ms1_v = $&vsw_ms1_v
echo vsw_ms2_v = $&vsw_ms2_v
echo vsw_ms3_v = $&vsw_ms3_v
echo vso_v = $&vso_v
meas tran vout_end_v find v(vo) at=$&tw2
meas tran voc_v max v(voc) from=3.9u to=4u
let cfly = 3 * 4900 * cap_carea + 280 * 40e-18
let cwire = 676 * cap_carea + 104 * 40e-18
let voc_formula_v = vdd + 3 * vdd * cfly / (cfly + cwire)
echo voc_formula_v = $&voc_formula_v
let hv_max_v = 0
foreach e v(xdut.g1)-v(xdut.n1) v(xdut.g1)-v(vdd) v(xdut.n1)-v(vdd) v(xdut.n1)-v(xdut.n2) v(xdut.g1)-v(xdut.n2) v(xdut.g2)-v(xdut.n2) v(xdut.g2)-v(xdut.n1) v(xdut.n2)-v(xdut.n3) v(xdut.g2)-v(xdut.n3) v(xdut.g3)-v(xdut.n2) v(xdut.g3)-v(xdut.n3) v(xdut.g3)-v(xdut.n1) v(xdut.n3)-v(xdut.w3) v(xdut.n2)-v(xdut.w3) v(xdut.go)-v(xdut.n3) v(xdut.go)-v(vod) v(xdut.n3)-v(vod) v(xdut.n3)-v(xdut.n4) v(xdut.go)-v(xdut.n4) v(xdut.go)-v(xdut.n2) v(vod)-v(xdut.wo) v(xdut.n3)-v(xdut.wo) v(xdut.n4)-v(vod) v(vod)-v(xdut.wr) v(xdut.n4)-v(xdut.wr) v(xdut.n2)-v(vdd) v(xdut.n3)-v(vdd) v(vdd)-v(vod)
let stress = vecmax(abs($e))
if stress > hv_max_v
let hv_max_v = stress
end
end
echo hv_max_v = $&hv_max_v
.endc
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
