* A0 rise to Y rise of the OR16 pair against the kit's static OR16 tree, typical corner
* Run from a folder two levels below the project root that holds the kit's .spiceinit and a copy
* of its sg13g2_stdcell.spice, with PDK=ihp-sg13g2 and PDK_ROOT set, after stage 2 has extracted
* both OR16 cells. The kit's cells are its schematic netlists, with no wiring parasitics.
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/sudyn_eccd_or16_1.spice
.include ../../build/extracted/sudyn_sfld_or16_1.spice
.include ../../build/extracted/sudyn_eccd_ref.spice
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

VDD vdd 0 {vdd}
VSS vss 0 0
* CLK high from 1 to 4 ns; A0 rises at 2 ns and falls with CLK, as the footless rule asks
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd} 4n {vdd} 4.02n 0)
VA0 a0 0 PWL(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0)
VLOW low 0 0
XREF vbias vdd vss sudyn_eccd_ref

* DOMINO PAIR
XECCD y_eccd clk a0 low low low low low low low low low low low low low low low vbias vdd vss sudyn_eccd_or16_1
CECCD y_eccd 0 5f
XSFLD y_sfld clk a0 low low low low low low low low low low low low low low low vdd vss sudyn_sfld_or16_1
CSFLD y_sfld 0 5f

* STATIC TREE: four nor4 into a nand4
XNOR0 n0 a0 low low low vdd vss sg13g2_nor4_1
XNOR1 n1 low low low low vdd vss sg13g2_nor4_1
XNOR2 n2 low low low low vdd vss sg13g2_nor4_1
XNOR3 n3 low low low low vdd vss sg13g2_nor4_1
XNAND y_tree n0 n1 n2 n3 vdd vss sg13g2_nand4_1
CTREE y_tree 0 5f

.tran 1p 6n
.control
run
meas tran eccd_s trig v(a0) val=0.6 rise=1 targ v(y_eccd) val=0.6 rise=1
meas tran sfld_s trig v(a0) val=0.6 rise=1 targ v(y_sfld) val=0.6 rise=1
meas tran tree_s trig v(a0) val=0.6 rise=1 targ v(y_tree) val=0.6 rise=1
let eccd_ps = eccd_s * 1e12
let sfld_ps = sfld_s * 1e12
let tree_ps = tree_s * 1e12
print eccd_ps sfld_ps tree_ps
.endc
.end
