* Static three-input NAND, Y = !(A & B & C)
.SUBCKT case_nand3 Y A B C VDD VSS
MNA Y A MID1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB MID1 B MID2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNC MID2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPC Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
