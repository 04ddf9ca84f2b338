* not a netlist
.SUBCKT garbled Y A VDD VSS
MN0 Y A VSS
.ENDS
