* An inverter whose nmos of 1.245 um in two fingers would give 622.5 nm fingers, off the 5 nm grid
.SUBCKT fold_grid Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.245u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
