* ECCD OR4, Y = CLK & (A0 | A1 | A2 | A3), keeper MK1 biased from VBIAS
.SUBCKT sudyn_eccd_or4_1 Y CLK A0 A1 A2 A3 VBIAS VDD VSS
MP A Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MN0 A A0 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
MN1 A A1 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
MN2 A A2 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
MN3 A A3 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
M1 B B VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
MDIS B CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
M2 DYN B VSS VSS sg13_lv_nmos w=3u l=0.25u ng=4
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
MK2 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
MNOUT Y DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPOUT Y DYN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
MNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPCK CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS
