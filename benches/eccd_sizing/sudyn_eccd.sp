* ECCD OR gates and their reference, sized by search.py
.subckt sudyn_eccd_or8_1 Y CLK A0 A1 A2 A3 A4 A5 A6 A7 VBIAS VDD VSS
XMP A Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN0 A A0 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN1 A A1 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN2 A A2 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN3 A A3 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN4 A A4 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN5 A A5 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN6 A A6 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN7 A A7 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XM1 B B VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XMDIS B CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 DYN B VSS VSS sg13_lv_nmos w=4.8u l=0.25u ng=5
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
XMK2 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XMNOUT Y DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPOUT Y DYN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
XMNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPCK CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt sudyn_eccd_or4_1 Y CLK A0 A1 A2 A3 VBIAS VDD VSS
XMP A Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN0 A A0 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN1 A A1 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN2 A A2 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN3 A A3 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XM1 B B VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XMDIS B CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 DYN B VSS VSS sg13_lv_nmos w=3u l=0.25u ng=4
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
XMK2 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XMNOUT Y DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPOUT Y DYN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
XMNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPCK CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt sudyn_eccd_or16_1 Y CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 VBIAS VDD VSS
XMP A Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN0 A A0 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN1 A A1 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN2 A A2 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN3 A A3 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN4 A A4 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN5 A A5 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN6 A A6 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN7 A A7 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN8 A A8 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN9 A A9 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN10 A A10 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN11 A A11 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN12 A A12 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN13 A A13 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN14 A A14 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XMN15 A A15 B VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
XM1 B B VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XMDIS B CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 DYN B VSS VSS sg13_lv_nmos w=3.6u l=0.25u ng=4
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK1 DYN VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMK2 DYN Y VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XMNOUT Y DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPOUT Y DYN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
XMNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPCK CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt sudyn_eccd_ref VBIAS VDD VSS
XMPR VBIAS VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
XMNR1 VBIAS VSS X VSS sg13_lv_nmos w=6.4u l=0.25u ng=8
XMNR2 X X VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
.ends
