# Refused: an n ring leaves out its left side where it would share the tap of a p ring
parts {
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1 nets {B VSS}}
    guard_ring {type p around previous width 0.17 net VSS}
    fet_array {device pfet_01v8 w 0.42 l 0.15 nf 1 rows 1 nets {B VDD} origin {1.93 0}}
    guard_ring {type n around previous width 0.17 omit left net VDD}
}
