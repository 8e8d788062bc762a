* Largest tap error of every res_high_po ladder cell, with 1 V across the ladder

Vdd vdd 0 {vdd}
Vend top 0 1

* ladder_min: two segments, one tap
X1 top t11 0 0 ladder_min

* ladder_bias: four segments, three taps
X2 top t21 t22 t23 0 0 ladder_bias

* ladder_large: eight segments, seven taps
X3 top t31 t32 t33 t34 t35 t36 t37 0 0 ladder_large

.control
op
* Tap k of n ideally sits at (n - k) / n of the voltage across the ladder
compose errors values abs(v(t11) / 0.5 - 1)
let ratio_err_pct = vecmax(errors) * 100
print ratio_err_pct
compose errors values abs(v(t21) / 0.75 - 1) abs(v(t22) / 0.5 - 1) abs(v(t23) / 0.25 - 1)
let ratio_err_pct = vecmax(errors) * 100
print ratio_err_pct
compose errors values abs(v(t31) / 0.875 - 1) abs(v(t32) / 0.75 - 1) abs(v(t33) / 0.625 - 1) abs(v(t34) / 0.5 - 1) abs(v(t35) / 0.375 - 1) abs(v(t36) / 0.25 - 1) abs(v(t37) / 0.125 - 1)
let ratio_err_pct = vecmax(errors) * 100
print ratio_err_pct
.endc
.end
