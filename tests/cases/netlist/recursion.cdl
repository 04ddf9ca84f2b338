.SUBCKT ring A
X1 A loop
.ENDS

.SUBCKT loop A
X1 A ring
.ENDS
