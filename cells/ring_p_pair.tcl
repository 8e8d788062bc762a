# Two nfet_01v8 arrays in p rings that share one edge: the right ring leaves out its left
# side, and the right array sits where that ring's inner box starts on the left ring's tap
parts {
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1 nets {S SA D DA G GA B VSS}}
    guard_ring {type p around previous net VSS}
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1 nets {S SB D DB G GB B VSS} origin {2.11 0}}
    guard_ring {type p around previous omit left net VSS}
}
