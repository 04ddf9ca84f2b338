* Inverter whose N and P gates of one net have different L (0.18 and 0.25 um): one straight
* poly line would draw the pmos at the nmos's L, so each gate keeps its own L and they meet on a pad
.SUBCKT mixed_l_dh Y A VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.18u ng=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.25u ng=1
.ENDS
