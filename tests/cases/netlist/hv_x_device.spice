.subckt bad Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u m=1
.ends
