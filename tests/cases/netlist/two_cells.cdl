* Two subcircuits, neither used by the other: the build command needs --cell to choose
.SUBCKT my_inv Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
.SUBCKT my_other Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ENDS
