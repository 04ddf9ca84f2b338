* Probe case: ECCD AND-OR 2x4 with two parallel 0.96 um stacks per branch, Y = CLK & (A0&B0 | A1&B1 | A2&B2 | A3&B3), keeper MK1 biased from VBIAS
.SUBCKT eccd_ao24_probe Y CLK A0 A1 A2 A3 B0 B1 B2 B3 VBIAS VDD VSS
MP A Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
MNA0a A A0 S0a VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB0a S0a B0 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA0b A A0 S0b VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB0b S0b B0 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA1a A A1 S1a VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB1a S1a B1 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA1b A A1 S1b VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB1b S1b B1 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA2a A A2 S2a VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB2a S2a B2 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA2b A A2 S2b VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB2b S2b B2 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA3a A A3 S3a VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB3a S3a B3 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNA3b A A3 S3b VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MNB3b S3b B3 B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
M1 B B VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1
MDIS B CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
M2 DYN B VSS VSS sg13_lv_nmos w=4.15u l=0.13u ng=5
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
MK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
MK2 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
MNOUT Y DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPOUT Y DYN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
MNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPCK CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS
