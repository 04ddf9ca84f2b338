* Static inverter, Y = !A
.SUBCKT case_inv Y A VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
