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
