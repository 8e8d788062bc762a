# Smallest legal MIM array: one 4 x 4 um cap_mim_m3_1 unit, one group, no dummies
parts {
    mimcap_array {w 4 l 4 rows 1 columns 1}
}
