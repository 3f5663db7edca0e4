* The cells of bench divider
* divider
.subckt divider VOUT VFB VSS
XRT1 VOUT t1 VSS rhigh w=1u l=12u b=0
XRT2 t1 t2 VSS rhigh w=1u l=12u b=0
XRT3 t2 t3 VSS rhigh w=1u l=12u b=0
XRT4 t3 t4 VSS rhigh w=1u l=12u b=0
XRT5 t4 t5 VSS rhigh w=1u l=12u b=0
XRT6 t5 t6 VSS rhigh w=1u l=12u b=0
XRT7 t6 t7 VSS rhigh w=1u l=12u b=0
XRT8 t7 t8 VSS rhigh w=1u l=12u b=0
XRT9 t8 t9 VSS rhigh w=1u l=12u b=0
XRT10 t9 t10 VSS rhigh w=1u l=12u b=0
XRT11 t10 t11 VSS rhigh w=1u l=12u b=0
XRT12 t11 t12 VSS rhigh w=1u l=12u b=0
XRT13 t12 t13 VSS rhigh w=1u l=12u b=0
XRT14 t13 t14 VSS rhigh w=1u l=12u b=0
XRT15 t14 t15 VSS rhigh w=1u l=12u b=0
XRT16 t15 t16 VSS rhigh w=1u l=12u b=0
XRT17 t16 t17 VSS rhigh w=1u l=12u b=0
XRT18 t17 t18 VSS rhigh w=1u l=12u b=0
XRT19 t18 t19 VSS rhigh w=1u l=12u b=0
XRT20 t19 t20 VSS rhigh w=1u l=12u b=0
XRT21 t20 t21 VSS rhigh w=1u l=12u b=0
XRT22 t21 t22 VSS rhigh w=1u l=12u b=0
XRT23 t22 t23 VSS rhigh w=1u l=12u b=0
XRT24 t23 t24 VSS rhigh w=1u l=12u b=0
XRT25 t24 t25 VSS rhigh w=1u l=12u b=0
XRT26 t25 t26 VSS rhigh w=1u l=12u b=0
XRT27 t26 t27 VSS rhigh w=1u l=12u b=0
XRT28 t27 t28 VSS rhigh w=1u l=12u b=0
XRT29 t28 t29 VSS rhigh w=1u l=12u b=0
XRT30 t29 t30 VSS rhigh w=1u l=12u b=0
XRT31 t30 t31 VSS rhigh w=1u l=12u b=0
XRT32 t31 t32 VSS rhigh w=1u l=12u b=0
XRT33 t32 t33 VSS rhigh w=1u l=12u b=0
XRT34 t33 t34 VSS rhigh w=1u l=12u b=0
XRT35 t34 t35 VSS rhigh w=1u l=12u b=0
XRT36 t35 t36 VSS rhigh w=1u l=12u b=0
XRT37 t36 t37 VSS rhigh w=1u l=12u b=0
XRT38 t37 t38 VSS rhigh w=1u l=12u b=0
XRT39 t38 t39 VSS rhigh w=1u l=12u b=0
XRT40 t39 t40 VSS rhigh w=1u l=12u b=0
XRT41 t40 t41 VSS rhigh w=1u l=12u b=0
XRT42 t41 t42 VSS rhigh w=1u l=12u b=0
XRT43 t42 t43 VSS rhigh w=1u l=12u b=0
XRT44 t43 t44 VSS rhigh w=1u l=12u b=0
XRT45 t44 t45 VSS rhigh w=1u l=12u b=0
XRT46 t45 t46 VSS rhigh w=1u l=12u b=0
XRT47 t46 t47 VSS rhigh w=1u l=12u b=0
XRT48 t47 t48 VSS rhigh w=1u l=12u b=0
XRT49 t48 t49 VSS rhigh w=1u l=12u b=0
XRT50 t49 t50 VSS rhigh w=1u l=12u b=0
XRT51 t50 t51 VSS rhigh w=1u l=12u b=0
XRT52 t51 t52 VSS rhigh w=1u l=12u b=0
XRT53 t52 t53 VSS rhigh w=1u l=12u b=0
XRT54 t53 t54 VSS rhigh w=1u l=12u b=0
XRT55 t54 t55 VSS rhigh w=1u l=12u b=0
XRT56 t55 t56 VSS rhigh w=1u l=12u b=0
XRT57 t56 t57 VSS rhigh w=1u l=12u b=0
XRT58 t57 t58 VSS rhigh w=1u l=12u b=0
XRT59 t58 t59 VSS rhigh w=1u l=12u b=0
XRT60 t59 t60 VSS rhigh w=1u l=12u b=0
XRT61 t60 t61 VSS rhigh w=1u l=12u b=0
XRT62 t61 t62 VSS rhigh w=1u l=12u b=0
XRT63 t62 t63 VSS rhigh w=1u l=12u b=0
XRT64 t63 t64 VSS rhigh w=1u l=12u b=0
XRT65 t64 t65 VSS rhigh w=1u l=12u b=0
XRT66 t65 t66 VSS rhigh w=1u l=12u b=0
XRT67 t66 VFB VSS rhigh w=1u l=12u b=0
XRB1 VFB b1 VSS rhigh w=1u l=12u b=0
XRB2 b1 b2 VSS rhigh w=1u l=12u b=0
XRB3 b2 b3 VSS rhigh w=1u l=12u b=0
XRB4 b3 b4 VSS rhigh w=1u l=12u b=0
XRB5 b4 b5 VSS rhigh w=1u l=12u b=0
XRB6 b5 b6 VSS rhigh w=1u l=12u b=0
XRB7 b6 b7 VSS rhigh w=1u l=12u b=0
XRB8 b7 b8 VSS rhigh w=1u l=12u b=0
XRB9 b8 b9 VSS rhigh w=1u l=12u b=0
XRB10 b9 b10 VSS rhigh w=1u l=12u b=0
XRB11 b10 b11 VSS rhigh w=1u l=12u b=0
XRB12 b11 b12 VSS rhigh w=1u l=12u b=0
XRB13 b12 b13 VSS rhigh w=1u l=12u b=0
XRB14 b13 b14 VSS rhigh w=1u l=12u b=0
XRB15 b14 b15 VSS rhigh w=1u l=12u b=0
XRB16 b15 b16 VSS rhigh w=1u l=12u b=0
XRB17 b16 VSS VSS rhigh w=1u l=12u b=0
XCT1 VFB VOUT cap_cmim w=7u l=7u
XCT2 VFB VOUT cap_cmim w=7u l=7u
XCT3 VFB VOUT cap_cmim w=7u l=7u
XCT4 VFB VOUT cap_cmim w=7u l=7u
XCT5 VFB VOUT cap_cmim w=7u l=7u
XCT6 VFB VOUT cap_cmim w=7u l=7u
XCT7 VFB VOUT cap_cmim w=7u l=7u
XCT8 VFB VOUT cap_cmim w=7u l=7u
XCT9 VFB VOUT cap_cmim w=7u l=7u
XCT10 VFB VOUT cap_cmim w=7u l=7u
XCT11 VFB VOUT cap_cmim w=7u l=7u
XCT12 VFB VOUT cap_cmim w=7u l=7u
XCT13 VFB VOUT cap_cmim w=7u l=7u
XCT14 VFB VOUT cap_cmim w=7u l=7u
XCT15 VFB VOUT cap_cmim w=7u l=7u
XCT16 VFB VOUT cap_cmim w=7u l=7u
XCT17 VFB VOUT cap_cmim w=7u l=7u
XCB1 VFB VSS cap_cmim w=7u l=7u
XCB2 VFB VSS cap_cmim w=7u l=7u
XCB3 VFB VSS cap_cmim w=7u l=7u
XCB4 VFB VSS cap_cmim w=7u l=7u
XCB5 VFB VSS cap_cmim w=7u l=7u
XCB6 VFB VSS cap_cmim w=7u l=7u
XCB7 VFB VSS cap_cmim w=7u l=7u
XCB8 VFB VSS cap_cmim w=7u l=7u
XCB9 VFB VSS cap_cmim w=7u l=7u
XCB10 VFB VSS cap_cmim w=7u l=7u
XCB11 VFB VSS cap_cmim w=7u l=7u
XCB12 VFB VSS cap_cmim w=7u l=7u
XCB13 VFB VSS cap_cmim w=7u l=7u
XCB14 VFB VSS cap_cmim w=7u l=7u
XCB15 VFB VSS cap_cmim w=7u l=7u
XCB16 VFB VSS cap_cmim w=7u l=7u
XCB17 VFB VSS cap_cmim w=7u l=7u
XCB18 VFB VSS cap_cmim w=7u l=7u
XCB19 VFB VSS cap_cmim w=7u l=7u
XCB20 VFB VSS cap_cmim w=7u l=7u
XCB21 VFB VSS cap_cmim w=7u l=7u
XCB22 VFB VSS cap_cmim w=7u l=7u
XCB23 VFB VSS cap_cmim w=7u l=7u
XCB24 VFB VSS cap_cmim w=7u l=7u
XCB25 VFB VSS cap_cmim w=7u l=7u
XCB26 VFB VSS cap_cmim w=7u l=7u
XCB27 VFB VSS cap_cmim w=7u l=7u
XCB28 VFB VSS cap_cmim w=7u l=7u
XCB29 VFB VSS cap_cmim w=7u l=7u
XCB30 VFB VSS cap_cmim w=7u l=7u
XCB31 VFB VSS cap_cmim w=7u l=7u
XCB32 VFB VSS cap_cmim w=7u l=7u
XCB33 VFB VSS cap_cmim w=7u l=7u
XCB34 VFB VSS cap_cmim w=7u l=7u
XCB35 VFB VSS cap_cmim w=7u l=7u
XCB36 VFB VSS cap_cmim w=7u l=7u
XCB37 VFB VSS cap_cmim w=7u l=7u
XCB38 VFB VSS cap_cmim w=7u l=7u
XCB39 VFB VSS cap_cmim w=7u l=7u
XCB40 VFB VSS cap_cmim w=7u l=7u
XCB41 VFB VSS cap_cmim w=7u l=7u
XCB42 VFB VSS cap_cmim w=7u l=7u
XCB43 VFB VSS cap_cmim w=7u l=7u
XCB44 VFB VSS cap_cmim w=7u l=7u
XCB45 VFB VSS cap_cmim w=7u l=7u
XCB46 VFB VSS cap_cmim w=7u l=7u
XCB47 VFB VSS cap_cmim w=7u l=7u
XCB48 VFB VSS cap_cmim w=7u l=7u
XCB49 VFB VSS cap_cmim w=7u l=7u
XCB50 VFB VSS cap_cmim w=7u l=7u
XCB51 VFB VSS cap_cmim w=7u l=7u
XCB52 VFB VSS cap_cmim w=7u l=7u
XCB53 VFB VSS cap_cmim w=7u l=7u
XCB54 VFB VSS cap_cmim w=7u l=7u
XCB55 VFB VSS cap_cmim w=7u l=7u
XCB56 VFB VSS cap_cmim w=7u l=7u
XCB57 VFB VSS cap_cmim w=7u l=7u
XCB58 VFB VSS cap_cmim w=7u l=7u
XCB59 VFB VSS cap_cmim w=7u l=7u
XCB60 VFB VSS cap_cmim w=7u l=7u
XCB61 VFB VSS cap_cmim w=7u l=7u
XCB62 VFB VSS cap_cmim w=7u l=7u
XCB63 VFB VSS cap_cmim w=7u l=7u
XCB64 VFB VSS cap_cmim w=7u l=7u
XCB65 VFB VSS cap_cmim w=7u l=7u
XCB66 VFB VSS cap_cmim w=7u l=7u
XCB67 VFB VSS cap_cmim w=7u l=7u
.ends divider

* sg13g2_tiehi
.subckt sg13g2_tiehi L_HI VDD VSS
XN1 net3 net2 VSS VSS sg13_lv_nmos w=795.00n l=130.00n ng=1 ad=2.703e-13 as=2.703e-13 pd=2.27e-06 ps=2.27e-06 m=1
XN0 net1 net1 VSS VSS sg13_lv_nmos w=300n l=130.00n ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1 ad=3.927e-13 as=3.927e-13 pd=2.99e-06 ps=2.99e-06 m=1
XP0 net2 net1 VDD VDD sg13_lv_pmos w=660.0n l=130.00n ng=1 ad=2.244e-13 as=2.244e-13 pd=2e-06 ps=2e-06 m=1
.ends sg13g2_tiehi

* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

* comparator
.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_nand2_1

.subckt comparator CLK INP INN OUT VDD VSS
XM0 tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM1 dp INP tail VSS sg13_lv_nmos w=8u l=1u ng=2
XM2 dn INN tail VSS sg13_lv_nmos w=8u l=1u ng=2
XM3 outn outp dp VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM4 outp outn dn VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM5 outn outp VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XM6 outp outn VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XM7 outn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8 outp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM9 dp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 dn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL1 OUT outn outb VDD VSS sg13g2_nand2_1
XL2 outb outp OUT VDD VSS sg13g2_nand2_1
XCREF INP VSS cap_cmim w=25.8u l=25.8u
.ends comparator
