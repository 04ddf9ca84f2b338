.SUBCKT buf A
X1
.ENDS
