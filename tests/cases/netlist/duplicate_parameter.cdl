.SUBCKT bad Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u W=1u
.ENDS
