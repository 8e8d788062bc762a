* linamp closed-loop AC as a follower at each output level
@header@
@netlist@

Vdd vdd 0 @vdd@
Vin inp 0 DC 0.9 AC 1
Vmid mid 0 0.9
Rload out mid 200
Cload out 0 10p
Xamp vdd 0 inp out out linamp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
@levels@
.endc
.end
