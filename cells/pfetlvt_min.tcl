# Smallest legal pfet_01v8_lvt array: one finger, w 0.42, and the flavour's longer shortest gate, l 0.35
parts {
    fet_array {device pfet_01v8_lvt w 0.42 l 0.35 nf 1 rows 1}
}
