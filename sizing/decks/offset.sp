* linamp offset: @samples@ followers at 0.9 V, each its own draw of the kit's mismatch
@header@
@netlist@

Vdd vdd 0 @vdd@
Vin inp 0 0.9
Vmid mid 0 0.9
@copies@

.control
set num_threads=1
op
@offsets@
.endc
.end
