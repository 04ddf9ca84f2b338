* the fault sits on a continuation line
.subckt bad Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=1e-13 as=1e-13
+ m=2
.ends
