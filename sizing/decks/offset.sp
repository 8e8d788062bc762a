* Input pairs with their summing-stage loads, @samples@ copies under the kit's mismatch. gp and gn
* are held at their operating levels; each copy's offset is its net right-branch current
* over its transconductance, from a second point with INP 1 mV up.
@header@
@netlist@

Vdd vdd 0 @vdd@
Vcm cm 0 0.9
Vdiff inp cm 0
Vgp gp 0 @gp@
Vgn gn 0 @gn@
Xbias vdd 0 vbp vbn vcp vcn vref vbt linamp_bias
Xloops vdd 0 vbt vbn vbp_ab vbn_ab linamp_loops
@copies@

.control
set num_threads=1
op
@zero@
alter vdiff dc = 1e-3
op
@step@
.endc
.end
