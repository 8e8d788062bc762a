# pfet_01v8_lvt pair, eight units a side in two rows, two dummies an end
parts {
    diffpair {device pfet_01v8_lvt w 5 l 1 units 8 rows 2 dummies 2}
}
