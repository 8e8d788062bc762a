# Smallest legal res_high_po ladder: two 0p35 segments at the shortest length, one dummy at each end
parts {
    res_ladder {width 0p35 length 0.51 segments 2 dummies 1}
}
