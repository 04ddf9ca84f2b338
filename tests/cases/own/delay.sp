* Delay of own_or8_1 from its extracted netlist, typical corner (1.2 V, 25 C).
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2 and PDK_ROOT set,
* two levels below build/ (the README's section "Your own cell").
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/own_or8_1.spice
.temp 25
.param vdd=1.2

VDD vdd 0 {vdd}
VSS vss 0 0
* CLK high from 1 to 4 ns; A0 rises at 2 ns, in evaluation, and falls with CLK (the footless rule)
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd} 4n {vdd} 4.02n 0)
VA0 a0 0 PWL(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0)
VLOW low 0 0
XDUT y clk a0 low low low low low low low vdd vss own_or8_1
CLOAD y 0 5f

.tran 1p 6n
.control
run
meas tran a0_rise_y_rise_s trig v(a0) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran clk_fall_y_fall_s trig v(clk) val=0.6 fall=1 targ v(y) val=0.6 fall=1
let a0_rise_y_rise_ps = a0_rise_y_rise_s * 1e12
let clk_fall_y_fall_ps = clk_fall_y_fall_s * 1e12
print a0_rise_y_rise_ps clk_fall_y_fall_ps
.endc
.end
