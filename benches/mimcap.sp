* Value error of every MIM group against its unit count times the kit model's unit capacitor

Vdd vdd 0 {vdd}

* Each group is driven on its top plate and its capacitance read from the AC current out of
* its bottom plate, with every other plate held at AC ground. The A groups are driven in the
* first run and the B groups in the second.
X1 ta1 ba1 mim_min
Vta1 ta1 0 dc 0 ac 1
Vba1 ba1 0 0

X2 ta2 ba2 mim_miller
Vta2 ta2 0 dc 0 ac 1
Vba2 ba2 0 0

X3 ta3 ba3 tb3 bb3 d3 mim_pair
Vta3 ta3 0 dc 0 ac 1
Vba3 ba3 0 0
Vtb3 tb3 0 dc 0 ac 0
Vbb3 bb3 0 0
Vd3 d3 0 0

X4 ta4 ba4 tb4 bb4 d4 mim_large
Vta4 ta4 0 dc 0 ac 1
Vba4 ba4 0 0
Vtb4 tb4 0 dc 0 ac 0
Vbb4 bb4 0 0
Vd4 d4 0 0

* One kit device of each unit size, in the same runs
Xu1 tu1 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
Vu1 tu1 0 dc 0 ac 1
Xu2 tu2 0 sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1
Vu2 tu2 0 dc 0 ac 1
Xu3 tu3 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
Vu3 tu3 0 dc 0 ac 1
Xu4 tu4 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
Vu4 tu4 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let unit1 = abs(imag(i(vu1))) / (2 * pi * 1e6)
let unit2 = abs(imag(i(vu2))) / (2 * pi * 1e6)
let unit3 = abs(imag(i(vu3))) / (2 * pi * 1e6)
let unit4 = abs(imag(i(vu4))) / (2 * pi * 1e6)
let cap_err_pct = abs(abs(imag(i(vba1))) / (2 * pi * 1e6) / (1 * unit1) - 1) * 100
print cap_err_pct
let cap_err_pct = abs(abs(imag(i(vba2))) / (2 * pi * 1e6) / (4 * unit2) - 1) * 100
print cap_err_pct
let cap_err_pct = abs(abs(imag(i(vba3))) / (2 * pi * 1e6) / (2 * unit3) - 1) * 100
print cap_err_pct
let cap_err_pct = abs(abs(imag(i(vba4))) / (2 * pi * 1e6) / (8 * unit4) - 1) * 100
print cap_err_pct
alter vta3 acmag = 0
alter vta4 acmag = 0
alter vtb3 acmag = 1
alter vtb4 acmag = 1
ac lin 1 1meg 1meg
let unit3 = abs(imag(i(vu3))) / (2 * pi * 1e6)
let unit4 = abs(imag(i(vu4))) / (2 * pi * 1e6)
let cap_err_pct = abs(abs(imag(i(vbb3))) / (2 * pi * 1e6) / (2 * unit3) - 1) * 100
print cap_err_pct
let cap_err_pct = abs(abs(imag(i(vbb4))) / (2 * pi * 1e6) / (8 * unit4) - 1) * 100
print cap_err_pct
.endc
.end
