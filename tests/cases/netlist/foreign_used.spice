.subckt diode A VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends

.subckt protect A VSS
X1 A VSS diode
.ends
