.SUBCKT bad Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MN0 Y A VSS VSS w=0.5u l=0.13u
.ENDS
