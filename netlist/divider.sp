* rhigh divider

.subckt divider VOUT VFB VSS

* ratio 84/17 = 4.941, so 0.6 V at VOUT = 2.965 V
* 84 units of 17.9 kohm, 1.51 Mohm and 2.0 uA at 3 V
* 1.5 um wide for 0.96 % sigma a unit, 6 mV sigma at VOUT
* top string, 67 units
XRT1 VOUT t1 VSS rhigh w=1.5u l=18.6u b=0
XRT2 t1 t2 VSS rhigh w=1.5u l=18.6u b=0
XRT3 t2 t3 VSS rhigh w=1.5u l=18.6u b=0
XRT4 t3 t4 VSS rhigh w=1.5u l=18.6u b=0
XRT5 t4 t5 VSS rhigh w=1.5u l=18.6u b=0
XRT6 t5 t6 VSS rhigh w=1.5u l=18.6u b=0
XRT7 t6 t7 VSS rhigh w=1.5u l=18.6u b=0
XRT8 t7 t8 VSS rhigh w=1.5u l=18.6u b=0
XRT9 t8 t9 VSS rhigh w=1.5u l=18.6u b=0
XRT10 t9 t10 VSS rhigh w=1.5u l=18.6u b=0
XRT11 t10 t11 VSS rhigh w=1.5u l=18.6u b=0
XRT12 t11 t12 VSS rhigh w=1.5u l=18.6u b=0
XRT13 t12 t13 VSS rhigh w=1.5u l=18.6u b=0
XRT14 t13 t14 VSS rhigh w=1.5u l=18.6u b=0
XRT15 t14 t15 VSS rhigh w=1.5u l=18.6u b=0
XRT16 t15 t16 VSS rhigh w=1.5u l=18.6u b=0
XRT17 t16 t17 VSS rhigh w=1.5u l=18.6u b=0
XRT18 t17 t18 VSS rhigh w=1.5u l=18.6u b=0
XRT19 t18 t19 VSS rhigh w=1.5u l=18.6u b=0
XRT20 t19 t20 VSS rhigh w=1.5u l=18.6u b=0
XRT21 t20 t21 VSS rhigh w=1.5u l=18.6u b=0
XRT22 t21 t22 VSS rhigh w=1.5u l=18.6u b=0
XRT23 t22 t23 VSS rhigh w=1.5u l=18.6u b=0
XRT24 t23 t24 VSS rhigh w=1.5u l=18.6u b=0
XRT25 t24 t25 VSS rhigh w=1.5u l=18.6u b=0
XRT26 t25 t26 VSS rhigh w=1.5u l=18.6u b=0
XRT27 t26 t27 VSS rhigh w=1.5u l=18.6u b=0
XRT28 t27 t28 VSS rhigh w=1.5u l=18.6u b=0
XRT29 t28 t29 VSS rhigh w=1.5u l=18.6u b=0
XRT30 t29 t30 VSS rhigh w=1.5u l=18.6u b=0
XRT31 t30 t31 VSS rhigh w=1.5u l=18.6u b=0
XRT32 t31 t32 VSS rhigh w=1.5u l=18.6u b=0
XRT33 t32 t33 VSS rhigh w=1.5u l=18.6u b=0
XRT34 t33 t34 VSS rhigh w=1.5u l=18.6u b=0
XRT35 t34 t35 VSS rhigh w=1.5u l=18.6u b=0
XRT36 t35 t36 VSS rhigh w=1.5u l=18.6u b=0
XRT37 t36 t37 VSS rhigh w=1.5u l=18.6u b=0
XRT38 t37 t38 VSS rhigh w=1.5u l=18.6u b=0
XRT39 t38 t39 VSS rhigh w=1.5u l=18.6u b=0
XRT40 t39 t40 VSS rhigh w=1.5u l=18.6u b=0
XRT41 t40 t41 VSS rhigh w=1.5u l=18.6u b=0
XRT42 t41 t42 VSS rhigh w=1.5u l=18.6u b=0
XRT43 t42 t43 VSS rhigh w=1.5u l=18.6u b=0
XRT44 t43 t44 VSS rhigh w=1.5u l=18.6u b=0
XRT45 t44 t45 VSS rhigh w=1.5u l=18.6u b=0
XRT46 t45 t46 VSS rhigh w=1.5u l=18.6u b=0
XRT47 t46 t47 VSS rhigh w=1.5u l=18.6u b=0
XRT48 t47 t48 VSS rhigh w=1.5u l=18.6u b=0
XRT49 t48 t49 VSS rhigh w=1.5u l=18.6u b=0
XRT50 t49 t50 VSS rhigh w=1.5u l=18.6u b=0
XRT51 t50 t51 VSS rhigh w=1.5u l=18.6u b=0
XRT52 t51 t52 VSS rhigh w=1.5u l=18.6u b=0
XRT53 t52 t53 VSS rhigh w=1.5u l=18.6u b=0
XRT54 t53 t54 VSS rhigh w=1.5u l=18.6u b=0
XRT55 t54 t55 VSS rhigh w=1.5u l=18.6u b=0
XRT56 t55 t56 VSS rhigh w=1.5u l=18.6u b=0
XRT57 t56 t57 VSS rhigh w=1.5u l=18.6u b=0
XRT58 t57 t58 VSS rhigh w=1.5u l=18.6u b=0
XRT59 t58 t59 VSS rhigh w=1.5u l=18.6u b=0
XRT60 t59 t60 VSS rhigh w=1.5u l=18.6u b=0
XRT61 t60 t61 VSS rhigh w=1.5u l=18.6u b=0
XRT62 t61 t62 VSS rhigh w=1.5u l=18.6u b=0
XRT63 t62 t63 VSS rhigh w=1.5u l=18.6u b=0
XRT64 t63 t64 VSS rhigh w=1.5u l=18.6u b=0
XRT65 t64 t65 VSS rhigh w=1.5u l=18.6u b=0
XRT66 t65 t66 VSS rhigh w=1.5u l=18.6u b=0
XRT67 t66 VFB VSS rhigh w=1.5u l=18.6u b=0

* bottom string, 17 units
XRB1 VFB b1 VSS rhigh w=1.5u l=18.6u b=0
XRB2 b1 b2 VSS rhigh w=1.5u l=18.6u b=0
XRB3 b2 b3 VSS rhigh w=1.5u l=18.6u b=0
XRB4 b3 b4 VSS rhigh w=1.5u l=18.6u b=0
XRB5 b4 b5 VSS rhigh w=1.5u l=18.6u b=0
XRB6 b5 b6 VSS rhigh w=1.5u l=18.6u b=0
XRB7 b6 b7 VSS rhigh w=1.5u l=18.6u b=0
XRB8 b7 b8 VSS rhigh w=1.5u l=18.6u b=0
XRB9 b8 b9 VSS rhigh w=1.5u l=18.6u b=0
XRB10 b9 b10 VSS rhigh w=1.5u l=18.6u b=0
XRB11 b10 b11 VSS rhigh w=1.5u l=18.6u b=0
XRB12 b11 b12 VSS rhigh w=1.5u l=18.6u b=0
XRB13 b12 b13 VSS rhigh w=1.5u l=18.6u b=0
XRB14 b13 b14 VSS rhigh w=1.5u l=18.6u b=0
XRB15 b14 b15 VSS rhigh w=1.5u l=18.6u b=0
XRB16 b15 b16 VSS rhigh w=1.5u l=18.6u b=0
XRB17 b16 VSS VSS rhigh w=1.5u l=18.6u b=0

* speed-up pair, units of 218 fF
* Cbot is 66 units, not 67, because the strings' substrate capacitance
* and the comparator input add about one unit at the tap
* top plates on VFB, away from substrate
* top, 17 units, 3.7 pF
XCT1 VFB VOUT cap_cmim w=12u l=12u
XCT2 VFB VOUT cap_cmim w=12u l=12u
XCT3 VFB VOUT cap_cmim w=12u l=12u
XCT4 VFB VOUT cap_cmim w=12u l=12u
XCT5 VFB VOUT cap_cmim w=12u l=12u
XCT6 VFB VOUT cap_cmim w=12u l=12u
XCT7 VFB VOUT cap_cmim w=12u l=12u
XCT8 VFB VOUT cap_cmim w=12u l=12u
XCT9 VFB VOUT cap_cmim w=12u l=12u
XCT10 VFB VOUT cap_cmim w=12u l=12u
XCT11 VFB VOUT cap_cmim w=12u l=12u
XCT12 VFB VOUT cap_cmim w=12u l=12u
XCT13 VFB VOUT cap_cmim w=12u l=12u
XCT14 VFB VOUT cap_cmim w=12u l=12u
XCT15 VFB VOUT cap_cmim w=12u l=12u
XCT16 VFB VOUT cap_cmim w=12u l=12u
XCT17 VFB VOUT cap_cmim w=12u l=12u

* bottom, 66 units, 14.4 pF
XCB1 VFB VSS cap_cmim w=12u l=12u
XCB2 VFB VSS cap_cmim w=12u l=12u
XCB3 VFB VSS cap_cmim w=12u l=12u
XCB4 VFB VSS cap_cmim w=12u l=12u
XCB5 VFB VSS cap_cmim w=12u l=12u
XCB6 VFB VSS cap_cmim w=12u l=12u
XCB7 VFB VSS cap_cmim w=12u l=12u
XCB8 VFB VSS cap_cmim w=12u l=12u
XCB9 VFB VSS cap_cmim w=12u l=12u
XCB10 VFB VSS cap_cmim w=12u l=12u
XCB11 VFB VSS cap_cmim w=12u l=12u
XCB12 VFB VSS cap_cmim w=12u l=12u
XCB13 VFB VSS cap_cmim w=12u l=12u
XCB14 VFB VSS cap_cmim w=12u l=12u
XCB15 VFB VSS cap_cmim w=12u l=12u
XCB16 VFB VSS cap_cmim w=12u l=12u
XCB17 VFB VSS cap_cmim w=12u l=12u
XCB18 VFB VSS cap_cmim w=12u l=12u
XCB19 VFB VSS cap_cmim w=12u l=12u
XCB20 VFB VSS cap_cmim w=12u l=12u
XCB21 VFB VSS cap_cmim w=12u l=12u
XCB22 VFB VSS cap_cmim w=12u l=12u
XCB23 VFB VSS cap_cmim w=12u l=12u
XCB24 VFB VSS cap_cmim w=12u l=12u
XCB25 VFB VSS cap_cmim w=12u l=12u
XCB26 VFB VSS cap_cmim w=12u l=12u
XCB27 VFB VSS cap_cmim w=12u l=12u
XCB28 VFB VSS cap_cmim w=12u l=12u
XCB29 VFB VSS cap_cmim w=12u l=12u
XCB30 VFB VSS cap_cmim w=12u l=12u
XCB31 VFB VSS cap_cmim w=12u l=12u
XCB32 VFB VSS cap_cmim w=12u l=12u
XCB33 VFB VSS cap_cmim w=12u l=12u
XCB34 VFB VSS cap_cmim w=12u l=12u
XCB35 VFB VSS cap_cmim w=12u l=12u
XCB36 VFB VSS cap_cmim w=12u l=12u
XCB37 VFB VSS cap_cmim w=12u l=12u
XCB38 VFB VSS cap_cmim w=12u l=12u
XCB39 VFB VSS cap_cmim w=12u l=12u
XCB40 VFB VSS cap_cmim w=12u l=12u
XCB41 VFB VSS cap_cmim w=12u l=12u
XCB42 VFB VSS cap_cmim w=12u l=12u
XCB43 VFB VSS cap_cmim w=12u l=12u
XCB44 VFB VSS cap_cmim w=12u l=12u
XCB45 VFB VSS cap_cmim w=12u l=12u
XCB46 VFB VSS cap_cmim w=12u l=12u
XCB47 VFB VSS cap_cmim w=12u l=12u
XCB48 VFB VSS cap_cmim w=12u l=12u
XCB49 VFB VSS cap_cmim w=12u l=12u
XCB50 VFB VSS cap_cmim w=12u l=12u
XCB51 VFB VSS cap_cmim w=12u l=12u
XCB52 VFB VSS cap_cmim w=12u l=12u
XCB53 VFB VSS cap_cmim w=12u l=12u
XCB54 VFB VSS cap_cmim w=12u l=12u
XCB55 VFB VSS cap_cmim w=12u l=12u
XCB56 VFB VSS cap_cmim w=12u l=12u
XCB57 VFB VSS cap_cmim w=12u l=12u
XCB58 VFB VSS cap_cmim w=12u l=12u
XCB59 VFB VSS cap_cmim w=12u l=12u
XCB60 VFB VSS cap_cmim w=12u l=12u
XCB61 VFB VSS cap_cmim w=12u l=12u
XCB62 VFB VSS cap_cmim w=12u l=12u
XCB63 VFB VSS cap_cmim w=12u l=12u
XCB64 VFB VSS cap_cmim w=12u l=12u
XCB65 VFB VSS cap_cmim w=12u l=12u
XCB66 VFB VSS cap_cmim w=12u l=12u

.ends divider
