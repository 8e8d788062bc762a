* Output stage alone: output devices, class-AB pair and its translinear loops, the branch sink
* on gn, and gp driven. gp = drive + 1000 (out - level) while loop is 1, so that an operating
* point holds OUT at the level; with loop at 0 the drive is swept. gp is kept between the
* rails, so that a level the stage cannot reach leaves OUT short of it.
@header@
@netlist@

Vdd vdd 0 @vdd@
Vbo mid 0 0.9
Rload out mid 200
Rshort out vdd 1e12
Xbias vdd 0 vbp vbn vcp vcn vref vbt linamp_bias
Xloops vdd 0 vbt vbn vbp_ab vbn_ab linamp_loops
Xback vdd 0 gp gn out vbp_ab vbn_ab linamp_back
XK1 gk vbn 0 0 @branch_sink@
XK2 gn vcn gk 0 @casc_n@
Vdrive drive 0 @drive@
Vlevel level 0 0.9
Vloop loop 0 1
Bgp gp 0 V = max(0, min(@vdd@, v(drive) + 1000 * (v(out) - v(level)) * v(loop)))

.control
set num_threads=1
@levels@
alter vloop dc = 0
dc vdrive 0.3 1.7 @drive_step@
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata transfer.txt v(out) v(gn)
alter vdrive dc = @drive_max@
alter rshort = 1e-3
op
let short_supply = -i(vdd)
print short_supply
dc vdrive 0.3 1.7 @drive_step@
wrdata transfer_short.txt v(out) v(gn)
.endc
.end
