* Footless domino OR16, Y = CLK & (A0 | ... | A15)
.SUBCKT sudyn_sfld_or16_1 Y CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 VDD VSS
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MKEEP DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MN0 DYN A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 DYN A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 DYN A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 DYN A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 DYN A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 DYN A5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 DYN A6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 DYN A7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN8 DYN A8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN9 DYN A9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN10 DYN A10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN11 DYN A11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN12 DYN A12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN13 DYN A13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN14 DYN A14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN15 DYN A15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MNOUT Y DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPOUT Y DYN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
