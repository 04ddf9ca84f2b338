* Domino outputs held through a 10 us evaluation
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.05n {vdd})
VLOW low 0 0

* SFLD OR8 with every input low
XSFLD y_sfld clk low low low low low low low low vdd vss sudyn_sfld_or8_1
CSFLD y_sfld 0 5f

.tran 10p 10.002u 0 20n
.meas tran y_low_max_v_sfld_or8 MAX v(y_sfld) FROM=2n TO=10.002u
.end
