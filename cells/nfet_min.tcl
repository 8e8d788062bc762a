# nfet_01v8, one finger at the kit's minimum w and l
parts {
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1}
}
