* StrongARM comparator

.subckt comparator CLK INP INN OUT VDD VSS

* tail switch
XM0 tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair
* 8 um2 a device, sigma Vt 1.4 mV each
XM1 dp INP tail VSS sg13_lv_nmos w=8u l=1u ng=2
XM2 dn INN tail VSS sg13_lv_nmos w=8u l=1u ng=2

* latch nmos
XM3 outn outp dp VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM4 outp outn dn VSS sg13_lv_nmos w=2u l=0.5u ng=1

* latch pmos
XM5 outn outp VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XM6 outp outn VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1

* reset switches
XM7 outn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8 outp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM9 dp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 dn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* output SR latch
XL1 OUT outn outb VDD VSS sg13g2_nand2_1
XL2 outb outp OUT VDD VSS sg13g2_nand2_1

* VREF decoupling, 1 pF
XCREF INP VSS cap_cmim w=25.8u l=25.8u

.ends comparator
