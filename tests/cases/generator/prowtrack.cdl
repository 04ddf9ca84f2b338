* Current-comparison front end of seven inputs on the pull-up side: A and B each hold
* several P columns, which route at 5.28 um only when they are joined over the P row
.SUBCKT prowtrack Y A0 A1 A2 A3 A4 A5 A6 VDD VSS
MN A Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP0 A A0 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP1 A A1 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP2 A A2 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP3 A A3 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP4 A A4 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP5 A A5 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP6 A A6 B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
M1 B B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
M2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ENDS
