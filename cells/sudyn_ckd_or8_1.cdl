* Conditional-keeper domino OR8, Y = CLK & (A0 | ... | A7)
* Figure 2(a) of the ECCD paper: K1, a small feedback keeper that is always enabled, holds DYN at the start of
* evaluation, and K2, a large keeper, holds it for the rest once the delayed clock CLKD has risen and DYN is
* still high (KB = NAND(CLKD, DYN)). Two inverters with long channels delay CLK into CLKD.
.SUBCKT sudyn_ckd_or8_1 Y CLK A0 A1 A2 A3 A4 A5 A6 A7 VDD VSS
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MK1 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
MK2 DYN KB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MN0 DYN A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 DYN A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 DYN A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 DYN A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 DYN A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 DYN A5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 DYN A6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 DYN A7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MD1N CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
MD1P CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MD2N CLKD CLKB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
MD2P CLKD CLKB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MGP1 KB CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MGP2 KB DYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MGN1 KB DYN NX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MGN2 NX CLKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNOUT Y DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPOUT Y DYN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
