* ECCD keeper bias reference, VBIAS for MK1 of every ECCD gate
.SUBCKT sudyn_eccd_ref VBIAS VDD VSS
MPR VBIAS VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
MNR1 VBIAS VSS X VSS sg13_lv_nmos w=6.4u l=0.25u ng=8
MNR2 X X VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
.ENDS
