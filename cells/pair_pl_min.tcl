# pfet_01v8_lvt pair at the smallest legal size: two units a side in one row, one dummy an end
parts {
    diffpair {device pfet_01v8_lvt w 0.63 l 0.35 units 2 rows 1 dummies 1}
}
