* Static exclusive OR, Y = A ^ B, from a NOR of the inputs into an AND-OR-invert
.SUBCKT case_xor2 Y A B VDD VSS
MNNA NOR A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNNB NOR B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPNA NORMID A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPNB NOR B NORMID VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNA Y A MID VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB MID B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNN Y NOR VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA UP A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB UP B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPN Y NOR UP VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
