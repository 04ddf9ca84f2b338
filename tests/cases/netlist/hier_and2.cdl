* An AND2 written as a NAND2 and an inverter: the build command flattens it
.SUBCKT hier_nand2 A B Y VDD VSS
MN0 Y A mid VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 mid B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
.SUBCKT hier_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
.SUBCKT hier_and2 Y A B VDD VSS
XNAND A B nout VDD VSS hier_nand2
XINV nout Y VDD VSS hier_inv
.ENDS
