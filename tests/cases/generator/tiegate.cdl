* Leakage reference with a gate tied to VSS
.SUBCKT tiegate VBIAS VDD VSS
MPR VBIAS VBIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MNR1 VBIAS VSS X VSS sg13_lv_nmos w=2u l=0.13u ng=1
MNR2 X X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ENDS
