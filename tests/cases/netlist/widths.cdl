.SUBCKT suffix D G S B
MN0 D G S B sg13_lv_nmos w=0.5u l=0.13u
MN1 D G S B sg13_lv_nmos w=500n l=130n
MN2 D G S B sg13_lv_nmos w=0.0005m l=0.00013m
.ENDS

.SUBCKT metres D G S B
MN0 D G S B sg13_lv_nmos w=5e-07 l=1.3e-07
MN1 D G S B sg13_lv_nmos w=0.5E-6 l=0.13e-6
MN2 D G S B sg13_lv_nmos w=.0000005 l=.00000013
.ENDS
