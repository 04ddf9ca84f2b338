* Enabling delay of the large keeper of sudyn_ckd_or8_1 against one input as the block delivers it
* The block gates every domino input with CLK in a kit sg13g2_and2_1 (block/rtl), so A0 rises one and2
* delay after CLK, the earliest the block delivers an input. The large keeper K2 must not turn on before
* that one branch has pulled DYN below the switching threshold of the output inverter.
.include sg13g2_stdcell.spice
VDD vdd 0 {vdd}
VSS vss 0 0
VLOW low 0 0
VHIGH high 0 {vdd}
* CLK rises at 1 ns over 20 ps, as the block's clock tree drives it
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd})

* ONE INPUT, GATED BY CLK IN THE BLOCK'S AND2
XAND a0 high clk vdd vss sg13g2_and2_1
XONE y_one clk a0 low low low low low low low vdd vss sudyn_ckd_or8_1
CONE y_one 0 5f

* EVERY INPUT LOW: DYN stays high, so the delayed clock turns K2 on
XIDLE y_idle clk low low low low low low low low vdd vss sudyn_ckd_or8_1
CIDLE y_idle 0 5f

* A replica of the output inverter (MNOUT and MPOUT of the schematic) under a slow ramp, whose crossing
* of its own input gives the switching threshold
VRAMP ramp 0 PWL(0 0 10n {vdd})
XRN rep ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRP rep ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
tran 1p 10n 0 5p
meas tran vdd_v find v(vdd) at=0.5n
let half_v = vdd_v / 2
let kb_on_v = 0.9 * vdd_v
meas tran threshold_v find v(ramp) when v(rep)=v(ramp)
meas tran t_clk when v(clk)=$&half_v rise=1
meas tran t_a0 when v(a0)=$&half_v rise=1
meas tran t_dyn when v(xone.dyn)=$&threshold_v fall=1
meas tran t_kb when v(xidle.kb)=$&kb_on_v fall=1
meas tran kb_one_min_v min v(xone.kb) from=1n to=10n
let enable_ps_ckd_or8 = (t_kb - t_clk) * 1e12
let and2_ps_ckd_or8 = (t_a0 - t_clk) * 1e12
let discharge_ps_ckd_or8 = (t_dyn - t_clk) * 1e12
let enable_margin_ps_ckd_or8 = enable_ps_ckd_or8 - discharge_ps_ckd_or8
let kb_one_min_v_ckd_or8 = kb_one_min_v
let threshold_v_ckd_or8 = threshold_v
print enable_ps_ckd_or8 and2_ps_ckd_or8 discharge_ps_ckd_or8 enable_margin_ps_ckd_or8 kb_one_min_v_ckd_or8 threshold_v_ckd_or8
.endc
.end
