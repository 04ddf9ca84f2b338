.SUBCKT inv A Y VDD VSS
MN0 Y A VSS w=0.5u VSS sg13_lv_nmos l=0.13u
.ENDS
