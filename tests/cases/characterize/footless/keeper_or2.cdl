* Test case: a conditional-keeper OR2; K2's gate KB is an inner net, K1's is the output Y
.SUBCKT keeper_or2 Y CLK A0 A1 VDD VSS
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MK1 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
MK2 VDD KB DYN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MN0 DYN A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 DYN A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MD1N CLKD CLK VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
MD1P CLKD CLK VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MGP1 KB CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MGP2 KB DYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MGN1 KB DYN NX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MGN2 NX CLKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPX X KC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNX KC X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNOUT Y DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPOUT Y DYN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
