* Keeper bias reference at DC
VDD vdd 0 {vdd}
VSS vss 0 0
XREF vbias vdd vss sudyn_eccd_ref

.control
op
let iref_na = -i(vdd) * 1e9
let vbias_drop_v = v(vdd) - v(vbias)
print iref_na vbias_drop_v
.endc
.end
