.subckt bad Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=big as=1e-13 pd=1u ps=1u m=1
.ends
