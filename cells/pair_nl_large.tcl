# nfet_01v8_lvt pair, eight units a side in two rows
parts {
    diffpair {device nfet_01v8_lvt w 5 l 1 units 8 rows 2 dummies 1}
}
