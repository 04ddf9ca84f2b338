* An inverter whose nmos is 0.2 um wide, narrower than a contacted finger (0.30 um)
.SUBCKT narrow_finger Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
.ENDS
