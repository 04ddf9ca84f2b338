.SUBCKT buf A Y VDD VSS
X1 A n VDD VSS inv
X2 n Y VDD VSS inv
.ENDS
