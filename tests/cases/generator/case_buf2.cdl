* Two-stage buffer, Y = A, with a second stage twice as wide as the first
.SUBCKT case_buf2 Y A VDD VSS
MN1 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Y AN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP2 Y AN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
