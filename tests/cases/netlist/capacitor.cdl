.SUBCKT bad A B
C1 A B 1f
.ENDS
