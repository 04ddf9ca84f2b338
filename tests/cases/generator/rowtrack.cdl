* Current-comparison front end of four inputs
.SUBCKT rowtrack Y A0 A1 A2 A3 VDD VSS
MP A Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MN0 A A0 B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 A A1 B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 A A2 B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 A A3 B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
M1 B B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
M2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ENDS
