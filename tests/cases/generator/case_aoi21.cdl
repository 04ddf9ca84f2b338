* Static AND-OR-invert, Y = !((A1 & A2) | B1)
.SUBCKT case_aoi21 Y A1 A2 B1 VDD VSS
MNA1 Y A1 MID VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNA2 MID A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA1 UP A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPA2 UP A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB1 Y B1 UP VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
