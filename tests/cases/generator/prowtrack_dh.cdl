* Two current-comparison front ends of seven inputs on the pull-up side, one to a half.
* Their A and B nets route at 5.28 um only when they are joined over the P rows
.SUBCKT prowtrack_dh Y0 Y1 A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6 VDD VSS
MN0 P0 Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP00 P0 A0 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP01 P0 A1 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP02 P0 A2 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP03 P0 A3 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP04 P0 A4 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP05 P0 A5 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP06 P0 A6 Q0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MD0 Q0 Q0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MO0 Y0 Q0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MN1 P1 Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP10 P1 B0 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP11 P1 B1 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP12 P1 B2 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP13 P1 B3 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP14 P1 B4 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP15 P1 B5 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MP16 P1 B6 Q1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
MD1 Q1 Q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MO1 Y1 Q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ENDS
