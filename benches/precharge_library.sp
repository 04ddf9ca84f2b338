* ECCD precharge of the library with every input high, B held low by MDIS
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
VHIGH high 0 {vdd}
XREF vbias vdd vss sudyn_eccd_ref

XPRE8 y8 clk high high high high high high high high vbias vdd vss sudyn_eccd_or8_1
CPRE8 y8 0 5f
XPRE4 y4 clk high high high high vbias vdd vss sudyn_eccd_or4_1
CPRE4 y4 0 5f
XPRE16 y16 clk high high high high high high high high high high high high high high high high vbias vdd vss sudyn_eccd_or16_1
CPRE16 y16 0 5f

* M2 OF EVERY CELL ON ITS OWN, DRAIN AT VDD
VTHD thd 0 {vdd}
VTHG thg 0 0
XTH thd thg vss vss sg13_lv_nmos w=4.8u l=0.25u ng=5

.control
* Threshold at 100 nA times W/L of M2
dc vthg 0 0.8 1m
let idrain = -i(vthd)
meas dc vth_m2_v find v(thg) when idrain=1.92e-6

* A 10 us precharge after one evaluation, fine steps only around the clock edges
tran 10p 10.003u 0 20n
let vlow = 0.1 * v(vdd)[0]
meas tran t_y8 when v(y8)=$&vlow fall=1
meas tran t_y4 when v(y4)=$&vlow fall=1
meas tran t_y16 when v(y16)=$&vlow fall=1
meas tran y8_eval find v(y8) at=2.9n
meas tran y4_eval find v(y4) at=2.9n
meas tran y16_eval find v(y16) at=2.9n
meas tran b_max_v_eccd_or8 max v(xpre8.b) from=$&t_y8 to=10.003u
meas tran b_max_v_eccd_or4 max v(xpre4.b) from=$&t_y4 to=10.003u
meas tran b_max_v_eccd_or16 max v(xpre16.b) from=$&t_y16 to=10.003u
meas tran y_pre_max_v_eccd_or8 max v(y8) from=5n to=10.003u
meas tran y_pre_max_v_eccd_or4 max v(y4) from=5n to=10.003u
meas tran y_pre_max_v_eccd_or16 max v(y16) from=5n to=10.003u
let b_margin_v_eccd_or8 = dc1.vth_m2_v - b_max_v_eccd_or8
let b_margin_v_eccd_or4 = dc1.vth_m2_v - b_max_v_eccd_or4
let b_margin_v_eccd_or16 = dc1.vth_m2_v - b_max_v_eccd_or16
print b_margin_v_eccd_or8 b_margin_v_eccd_or4 b_margin_v_eccd_or16
.endc
.end
