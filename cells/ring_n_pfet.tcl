# n ring around a four-finger pfet_01v8 array, sharing its well
parts {
    fet_array {device pfet_01v8 w 1 l 0.5 nf 4 rows 1}
    guard_ring {type n around previous net B}
}
