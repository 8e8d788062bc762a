* Systematic input offset of every differential pair cell at its design tail current, equal loads

Vdd vdd 0 {vdd}
Vcm cm 0 0.9

* Every pair runs at 2.5 uA per um of width a side, the density of the linamp input pairs,
* with loads that drop 0.3 V. Each sits in a loop that moves GA until the two drains match,
* so GA - GB is the offset; the loop gain of 1000 leaves an error under 0.1 % of the figure.

* nfet_01v8_lvt pairs: tail to ground, loads to VDD
Xn1 ga1 cm da1 db1 s1 0 pair_nl_min
It1 s1 0 12.6u
Ra1 vdd da1 47.6k
Rb1 vdd db1 47.6k
Eg1 ga1 cm da1 db1 1000

Xn2 ga2 cm da2 db2 s2 0 pair_nl_in
It2 s2 0 200u
Ra2 vdd da2 3k
Rb2 vdd db2 3k
Eg2 ga2 cm da2 db2 1000

Xn3 ga3 cm da3 db3 s3 0 pair_nl_large
It3 s3 0 400u
Ra3 vdd da3 1.5k
Rb3 vdd db3 1.5k
Eg3 ga3 cm da3 db3 1000

* pfet_01v8_lvt pairs: tail from VDD, loads to ground
Xp4 ga4 cm da4 db4 s4 vdd pair_pl_min
It4 vdd s4 12.6u
Ra4 da4 0 47.6k
Rb4 db4 0 47.6k
Eg4 ga4 cm da4 db4 1000

Xp5 ga5 cm da5 db5 s5 vdd pair_pl_in
It5 vdd s5 200u
Ra5 da5 0 3k
Rb5 db5 0 3k
Eg5 ga5 cm da5 db5 1000

Xp6 ga6 cm da6 db6 s6 vdd pair_pl_large
It6 vdd s6 400u
Ra6 da6 0 1.5k
Rb6 db6 0 1.5k
Eg6 ga6 cm da6 db6 1000

.control
op
let vos_uv = abs(v(ga1) - v(cm)) * 1e6
print vos_uv
let vos_uv = abs(v(ga2) - v(cm)) * 1e6
print vos_uv
let vos_uv = abs(v(ga3) - v(cm)) * 1e6
print vos_uv
let vos_uv = abs(v(ga4) - v(cm)) * 1e6
print vos_uv
let vos_uv = abs(v(ga5) - v(cm)) * 1e6
print vos_uv
let vos_uv = abs(v(ga6) - v(cm)) * 1e6
print vos_uv
print v(da1) v(da2) v(da3) v(da4) v(da5) v(da6) v(s1) v(s4)
.endc
.end
