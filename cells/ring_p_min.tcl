# Smallest legal p ring, one licon wide, around the smallest nfet_01v8 array
parts {
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1 nets {B VSS}}
    guard_ring {type p around previous width 0.17 net VSS}
}
