* ECCD delay and energy bench
.include corner.inc
.include cells.sp

* SUPPLIES
VREF vddref 0 {vdd}
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}
XREF vbias vddref 0 sudyn_eccd_ref

* CLOCK, 4 ns PERIOD
VCLK clk 0 PULSE(0 {vdd} 1n 40p 40p 1.96n 4n)

* INPUT HIGH BEFORE CLK RISES
VA1 a1 0 {vdd}
X1 y1 clk a1 0 vbias vdd1 0 dut
C1 y1 0 5f

* INPUT RISES WHILE CLK IS HIGH
VA2 a2 0 PULSE(0 {vdd} 1.5n 40p 40p 1.46n 4n)
X2 y2 clk a2 0 vbias vdd2 0 dut
C2 y2 0 5f

* EVERY INPUT LOW
X3 y3 clk 0 0 vbias vdd3 0 dut
C3 y3 0 5f

.control
tran 1p 9n
meas tran d_clk trig v(clk) val=$&vhalf rise=1 targ v(y1) val=$&vhalf rise=1
meas tran d_in trig v(a2) val=$&vhalf rise=1 targ v(y2) val=$&vhalf rise=1
meas tran d_pre trig v(clk) val=$&vhalf fall=1 targ v(y2) val=$&vhalf fall=1
meas tran d_clk2 trig v(clk) val=$&vhalf rise=2 targ v(y1) val=$&vhalf rise=2
meas tran d_in2 trig v(a2) val=$&vhalf rise=2 targ v(y2) val=$&vhalf rise=2
meas tran y2_pre find v(y2) at=4.9n
meas tran y3_max max v(y3) from=0.5n to=9n
meas tran q_switch integ i(vdd2) from=3n to=7n
meas tran q_idle integ i(vdd3) from=3n to=7n
.endc
.end
