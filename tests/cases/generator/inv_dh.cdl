* Static inverter, Y = !A, built at double height: a cell of one finger in each row once crashed the split
.SUBCKT inv_dh Y A VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
