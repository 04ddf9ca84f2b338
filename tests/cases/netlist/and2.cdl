* AND gate from a NAND and an inverter, with a tie cell on the global rails
.GLOBAL VDD VSS

.SUBCKT inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 Y A VDD VDD sg13_lv_pmos w=7.4e-07 l=1.3e-07
+ ng=1 m=1
.ENDS inv

.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A mid VSS sg13_lv_nmos W=640n L=130n ng=1 ad=1.1e-13 as=1.1e-13 pd=1.5u ps=1.5u nrd=0.1 nrs=0.1
MN1 mid B VSS VSS sg13_lv_nmos w = 0.64u l = 0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MP1 Y B VDD VDD SG13_LV_PMOS w=1.12u l=0.13u ng=2
.ends

.SUBCKT tielo LO
MN0 LO net VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 net net VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ENDS

.SUBCKT and2 A B Y VDD VSS
Xnand A B nout VDD VSS nand2
Xinv nout Y VDD VSS
+ INV
.ENDS

.SUBCKT top A Y VDD VSS
Xtie lo tielo
Xand A lo Y VDD VSS and2
.ENDS
.END
