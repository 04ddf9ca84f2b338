* Domino outputs of the library held through a 10 us evaluation
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.05n {vdd})
VLOW low 0 0
VHIGH high 0 {vdd}
XREF vbias vdd vss sudyn_eccd_ref

* EVERY INPUT LOW
XSFLD y_sfld clk low low low low low low low low vdd vss sudyn_sfld_or8_1
CSFLD y_sfld 0 5f
XLOW8 y_low8 clk low low low low low low low low vbias vdd vss sudyn_eccd_or8_1
CLOW8 y_low8 0 5f
XLOW4 y_low4 clk low low low low vbias vdd vss sudyn_eccd_or4_1
CLOW4 y_low4 0 5f
XSFLD16 y_sfld16 clk low low low low low low low low low low low low low low low low vdd vss sudyn_sfld_or16_1
CSFLD16 y_sfld16 0 5f
XLOW16 y_low16 clk low low low low low low low low low low low low low low low low vbias vdd vss sudyn_eccd_or16_1
CLOW16 y_low16 0 5f
XCKD y_ckd clk low low low low low low low low vdd vss sudyn_ckd_or8_1
CCKD y_ckd 0 5f

* A0 HIGH THROUGH PRECHARGE AND EVALUATION
XHIGH8 y_high8 clk high low low low low low low low vbias vdd vss sudyn_eccd_or8_1
CHIGH8 y_high8 0 5f
XHIGH4 y_high4 clk high low low low vbias vdd vss sudyn_eccd_or4_1
CHIGH4 y_high4 0 5f
XHIGH16 y_high16 clk high low low low low low low low low low low low low low low low vbias vdd vss sudyn_eccd_or16_1
CHIGH16 y_high16 0 5f

* Fine steps cover the clock edge, and the 20 ns ceiling keeps the 10 us hold to seconds
.tran 10p 10.002u 0 20n
.meas tran y_low_max_v_sfld_or8 MAX v(y_sfld) FROM=2n TO=10.002u
.meas tran y_low_max_v_eccd_or8 MAX v(y_low8) FROM=2n TO=10.002u
.meas tran y_low_max_v_eccd_or4 MAX v(y_low4) FROM=2n TO=10.002u
.meas tran y_low_max_v_sfld_or16 MAX v(y_sfld16) FROM=2n TO=10.002u
.meas tran y_low_max_v_eccd_or16 MAX v(y_low16) FROM=2n TO=10.002u
.meas tran y_low_max_v_ckd_or8 MAX v(y_ckd) FROM=2n TO=10.002u
.meas tran y_high_min_v_eccd_or8 MIN v(y_high8) FROM=3n TO=10.002u
.meas tran y_high_min_v_eccd_or4 MIN v(y_high4) FROM=3n TO=10.002u
.meas tran y_high_min_v_eccd_or16 MIN v(y_high16) FROM=3n TO=10.002u
.end
