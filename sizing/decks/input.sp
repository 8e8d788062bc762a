* linamp as a follower into its load: operating point at 0.9 V and a sweep of the input
@header@
@netlist@

Vdd vdd 0 @vdd@
Vcm inp 0 0.9
Vbo mid 0 0.9
Rload out mid 200
Xbias vdd 0 vbp vbn vcp vcn vref vbt linamp_bias
Xloops vdd 0 vbt vbn vbp_ab vbn_ab linamp_loops
Xfront vdd 0 inp out vbp vbn vcp vcn vref vbt vbp_ab vbn_ab gp_c gn_c lt_c lt_f ml_f ml_c linamp_front
Xback vdd 0 gp gn out vbp_ab vbn_ab linamp_back

* ammeters in both branches, top and bottom
Vtop_left lt_c lt_f 0
Vbottom_left ml_f ml_c 0
Vtop_right gp_c gp 0
Vbottom_right gn gn_c 0

.control
set num_threads=1
op
let supply = -i(vdd)
print supply
let bias = @m.xbias.xbp1.msky130_fd_pr__pfet_01v8_lvt[id]
print bias
let vref = v(vref)
print vref
let out_level = v(out)
print out_level
let output_current = abs(@m.xback.xop.msky130_fd_pr__pfet_01v8_lvt[id])
print output_current
dc vcm 0.3 1.5 @step@
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata branches.txt i(vtop_left) i(vbottom_left) i(vtop_right) i(vbottom_right) v(out)
.endc
.end
