.SUBCKT bad A B
* poly resistor
R1 A B 1k
.ENDS
