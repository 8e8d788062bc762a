* linamp follower at 0.9 V: supply current, reference current and saturation margins
@header@
@netlist@

Vdd vdd 0 @vdd@
Vin inp 0 0.9
Vmid mid 0 0.9
Rload out mid 200
Cload out 0 10p
@strap@
Xamp vdd 0 inp out out linamp

.control
set num_threads=1
op
let iq_ma = -i(vdd) * 1e3
let out_v = v(out)
let ref_ua = @ref@[id] * 1e6
print iq_ma out_v ref_ua
@margins@
.endc
.end
