.SUBCKT inv A Y VDD VSS
MN0 Y A mid VSS sg13_lv_nmos w=0.5u l=0.13u
MN1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS

.SUBCKT top A Y VDD VSS
MN0 X1_mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 A Y VDD VSS inv
.ENDS
