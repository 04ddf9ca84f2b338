* An inverter whose 2 um nmos is wider than an N finger may be (0.96 um)
.SUBCKT fold_wide Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
