* Buffer whose second stage has N and P gates of the inner net at different L (0.13 and 0.30 um)
.SUBCKT mixed_l_buf Y A VDD VSS
MN0 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN1 Y mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.3u ng=1
.ENDS
