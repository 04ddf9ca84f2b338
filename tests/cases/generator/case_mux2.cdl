* Static two-input multiplexer, Y = S ? A1 : A0, as an AND-OR-invert and an output inverter
.SUBCKT case_mux2 Y A0 A1 S VDD VSS
MNS SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPS SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNA0 Z A0 MID0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNS0 MID0 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNA1 Z A1 MID1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNS1 MID1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA0 UP A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPS0 UP SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPA1 Z A1 UP VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPS1 Z S UP VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNY Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPY Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
