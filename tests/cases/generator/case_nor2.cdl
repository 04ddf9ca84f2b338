* Static two-input NOR, Y = !(A | B)
.SUBCKT case_nor2 Y A B VDD VSS
MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA MID A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB Y B MID VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
