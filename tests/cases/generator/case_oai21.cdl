* Static OR-AND-invert, Y = !((A1 | A2) & B1)
.SUBCKT case_oai21 Y A1 A2 B1 VDD VSS
MNA1 DOWN A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNA2 DOWN A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB1 Y B1 DOWN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA1 MID A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPA2 Y A2 MID VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB1 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
