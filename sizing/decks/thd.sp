* linamp follower driven by a 5 MHz, 1 Vpp sine around 0.9 V; OUT and the input are written
* on a uniform grid over whole periods after the settling ones
@header@
@netlist@

Vdd vdd 0 @vdd@
Vsig in 0 SIN(0.9 0.5 @frequency@)
Vmid mid 0 0.9
Rload out mid 200
Cload out 0 10p
@strap@
@drive@

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
tran @step@ @stop@ @start@ @step@
linearize v(out) v(in)
wrdata thd.txt v(out) v(in)
.endc
.end
