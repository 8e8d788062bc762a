* linamp loop gain by Tian's double injection in the feedback wire, at each output level:
* T = 1 / (v(inn) with 1 V injected + the current passed on with 1 A injected) - 1
@header@
@netlist@

Vdd vdd 0 @vdd@
Vin inp 0 0.9
Vmid mid 0 0.9
Rload out mid 200
Cload out 0 10p
Xamp vdd 0 inp inn out linamp
Vprobe inn out DC 0 AC 1
Iprobe 0 out DC 0 AC 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
@levels@
.endc
.end
