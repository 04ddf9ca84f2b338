* Static two-input NAND, Y = !(A & B)
.SUBCKT case_nand2 Y A B VDD VSS
MNA Y A MID VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB MID B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
