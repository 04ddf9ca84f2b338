* An OR of A0 to A7 whose Verilog model names B7 where the netlist has A7
.SUBCKT port_mismatch Y CLK A0 A1 A2 A3 A4 A5 A6 A7 VDD VSS
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MKEEP DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MN0 DYN A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN1 DYN A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 DYN A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 DYN A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 DYN A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN5 DYN A5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 DYN A6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 DYN A7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MNOUT Y DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPOUT Y DYN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
