# Large ladder: eight 1p41 segments of 10 um, one dummy at each end
parts {
    res_ladder {width 1p41 length 10 segments 8 dummies 1}
}
