# Refused: a p ring leaves out its top side with no ring there to share it
parts {
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1 nets {B VSS}}
    guard_ring {type p around previous omit top net VSS}
}
