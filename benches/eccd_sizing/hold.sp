* ECCD hold, precharge and reference bench
.include corner.inc
.include cells.sp

* SUPPLIES
VREF vddref 0 {vdd}
VDDL vddl 0 {vdd}
VDDH vddh 0 {vdd}
VDDP vddp 0 {vdd}
VHI hi 0 {vdd}
XREF vbias vddref 0 sudyn_eccd_ref

* CLOCKS
VCLK clk 0 PULSE(0 {vdd} 1n 40p 40p 20u 40u)
VCLKP clkp 0 PULSE(0 {vdd} 1n 40p 40p 1.96n 40u)

* HOLD LOW, EVERY INPUT LOW
XL yl clk 0 0 vbias vddl 0 dut
CL yl 0 5f

* HOLD HIGH, ONE INPUT HIGH
XH yh clk hi 0 vbias vddh 0 dut
CH yh 0 5f

* PRECHARGE WITH EVERY INPUT HIGH
XP yp clkp hi hi vbias vddp 0 dut
CP yp 0 5f

* THRESHOLD OF M2 ON ITS OWN
VTHD thd 0 {vdd}
VGTH thg 0 0
XTH thd thg 0 m2probe

.control
op
let iref = -i(vref)
let drop = v(vddref) - v(vbias)
print iref drop
tran 1p 10.01u 0 10n
meas tran yl_max max v(yl) from=1n to=10.01u
meas tran yh_min min v(yh) from=3n to=10.01u
meas tran yh_end find v(yh) at=10.01u
meas tran dynh_max max v(xh.x1.dyn) from=3n to=10.01u
meas tran bh_end find v(xh.x1.b) at=10.01u
meas tran bp_fall find v(xp.x1.b) at=3n
meas tran t_yp when v(yp)=$&vtenth fall=1
meas tran bp_max max v(xp.x1.b) from=$&t_yp to=10.01u
meas tran bp_end find v(xp.x1.b) at=10.01u
meas tran yp_max max v(yp) from=3.5n to=10.01u
meas tran yp_eval find v(yp) at=2.9n
meas tran dynp_min min v(xp.x1.dyn) from=3.5n to=10.01u
dc vgth 0 0.7 1m
wrdata threshold.txt -i(vthd)
.endc
.end
