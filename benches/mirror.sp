* Mirror ratio error of every mirror cell, with the output drain held at the reference drain voltage

Vdd vdd 0 {vdd}

* nfet mirrors sink their currents; the output source copies V(REF) and senses Iout
Iref1 vdd ref1 10u
Xn1 ref1 out1 0 0 mirror_n_min
Eo1 hold1 0 ref1 0 1
Vo1 hold1 out1 0

Iref2 vdd ref2 50u
Xn2 ref2 out2 0 0 mirror_n_tail
Eo2 hold2 0 ref2 0 1
Vo2 hold2 out2 0

Iref3 vdd ref3 20u
Xn3 ref3 out3 0 0 mirror_n_large
Eo3 hold3 0 ref3 0 1
Vo3 hold3 out3 0

* pfet mirrors source their currents
Iref4 ref4 0 5u
Xp4 ref4 out4 vdd vdd mirror_p_min
Eo4 hold4 0 ref4 0 1
Vo4 out4 hold4 0

Iref5 ref5 0 40u
Xp5 ref5 out5 vdd vdd mirror_p_sum
Eo5 hold5 0 ref5 0 1
Vo5 out5 hold5 0

Iref6 ref6 0 20u
Xp6 ref6 out6 vdd vdd mirror_p_large
Eo6 hold6 0 ref6 0 1
Vo6 out6 hold6 0

.control
op
let ratio_err_pct = abs(i(vo1) / (1 * 10u) - 1) * 100
print ratio_err_pct
let ratio_err_pct = abs(i(vo2) / (4 * 50u) - 1) * 100
print ratio_err_pct
let ratio_err_pct = abs(i(vo3) / (3 * 20u) - 1) * 100
print ratio_err_pct
let ratio_err_pct = abs(i(vo4) / (1 * 5u) - 1) * 100
print ratio_err_pct
let ratio_err_pct = abs(i(vo5) / (2 * 40u) - 1) * 100
print ratio_err_pct
let ratio_err_pct = abs(i(vo6) / (1 * 20u) - 1) * 100
print ratio_err_pct
print v(ref1) v(ref2) v(ref3) vdd-v(ref4) vdd-v(ref5) vdd-v(ref6)
.endc
.end
