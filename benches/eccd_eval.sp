* Evaluation of every ECCD gate with one input, from one shared reference
VDD vdd 0 {vdd}
VSS vss 0 0
VLOW low 0 0
XREF vbias vdd vss sudyn_eccd_ref

* CLOCK AND INPUT, 0.06 NS FROM 20 TO 80 %
VCLK clk 0 PWL(0 0 1n 0 1.1n {vdd})
VIN in 0 PWL(0 0 2n 0 2.1n {vdd})

* SLOWEST INPUT OF EACH LIBERTY
XOR4 y4 clk in low low low vbias vdd vss sudyn_eccd_or4_1
C4 y4 0 5f
XOR8 y8 clk low low low low low low low in vbias vdd vss sudyn_eccd_or8_1
C8 y8 0 5f
XOR16 y16 clk low low low low low low low low low low in low low low low low vbias vdd vss sudyn_eccd_or16_1
C16 y16 0 5f

.control
* A gate that has not evaluated within 20 ns leaves its measure empty, and the run fails
tran 2p 22n
let vhalf = 0.5 * v(vdd)[0]
meas tran t_eval4 trig v(in) val=$&vhalf rise=1 targ v(y4) val=$&vhalf rise=1
meas tran t_eval8 trig v(in) val=$&vhalf rise=1 targ v(y8) val=$&vhalf rise=1
meas tran t_eval16 trig v(in) val=$&vhalf rise=1 targ v(y16) val=$&vhalf rise=1
let eval_ps_eccd_or4 = t_eval4 * 1e12
let eval_ps_eccd_or8 = t_eval8 * 1e12
let eval_ps_eccd_or16 = t_eval16 * 1e12
print eval_ps_eccd_or4 eval_ps_eccd_or8 eval_ps_eccd_or16
.endc
.end
