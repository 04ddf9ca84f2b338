* nothing to continue
+ A Y VDD VSS
.SUBCKT inv A Y VDD VSS
.ENDS
