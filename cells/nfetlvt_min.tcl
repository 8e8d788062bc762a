# Smallest legal nfet_01v8_lvt array: one finger, w 0.42, l 0.15
parts {
    fet_array {device nfet_01v8_lvt w 0.42 l 0.15 nf 1 rows 1}
}
