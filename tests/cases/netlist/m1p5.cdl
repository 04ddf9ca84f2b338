.SUBCKT bad Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1.5 w=0.5u l=0.13u ng=1
.ENDS
