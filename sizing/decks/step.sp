* linamp follower given a 1 V step up and back down
@header@
@netlist@

Vdd vdd 0 @vdd@
Vin inp 0 PULSE(@low@ @high@ @rise_at@ 1n 1n @width@ 10u)
Vmid mid 0 0.9
Rload out mid 200
Cload out 0 10p
Xamp vdd 0 inp out out linamp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
tran 0.05n @stop@ 0 0.05n
linearize v(out)
wrdata step.txt v(out)
.endc
.end
