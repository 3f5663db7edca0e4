* StrongARM comparator

.subckt comparator CLK INP INN OUT VDD VSS

* tail switch
* small, so the tail falls over about 1 ns
XM0 tail CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input pair
* 40 um2 a device, 2 um long: the pair's mismatch is most of the offset.
* Over one set of 16 seeds: 20/1 um gave 2.34 mV (1.98 to 2.02 mV over an
* earlier set), 30/1 um 1.96 mV, 28/1.5 um 1.75 mV, 40/1 um 1.72 mV, 20/2 um
* 1.75 mV; larger latch devices gave 13 mV of systematic offset. 20/2 um
* keeps the 20 um of drain junction and overlap on dp/dn, so the least
* supply power of the three at 1.7 mV: 9.5 uW at tt against 5.6 uW, and
* 9 mV of kickback at the inputs against 4.7 mV (comparator bench at tt,
* doc/failures/comparator_offset_mismatch.md)
XM1 dp INP tail VSS sg13_lv_nmos w=20u l=2u ng=2
XM2 dn INN tail VSS sg13_lv_nmos w=20u l=2u ng=2

* latch nmos
* 1 um2, first latch pair to conduct, so the larger share of latch offset
XM3 outn outp dp VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM4 outp outn dn VSS sg13_lv_nmos w=2u l=0.5u ng=1

* latch pmos
XM5 outn outp VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XM6 outp outn VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* reset switches
XM7 outn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 outp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 dp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 dn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffers
* equal loads on outn and outp in either state; a latch gate straight
* on them loads them unequally and gave 8 mV of hysteresis
XIN set outn VDD VSS sg13g2_inv_1
XIP reset outp VDD VSS sg13g2_inv_1

* output SR latch
XL1 OUT reset outb VDD VSS sg13g2_nor2_1
XL2 outb set OUT VDD VSS sg13g2_nor2_1

* VREF decoupling, 18.2 pF
* about the divider tap's 19 pF, so the kickback is common mode
XCREF1 INP VSS cap_cmim w=55u l=55u
XCREF2 INP VSS cap_cmim w=55u l=55u
XCREF3 INP VSS cap_cmim w=55u l=55u
XCREF4 INP VSS cap_cmim w=55u l=55u

.ends comparator
