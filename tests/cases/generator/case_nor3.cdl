* Static three-input NOR, Y = !(A | B | C)
.SUBCKT case_nor3 Y A B C VDD VSS
MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNC Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA MID1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB MID2 B MID1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPC Y C MID2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
