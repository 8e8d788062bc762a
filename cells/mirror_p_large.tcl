# Large pfet_01v8 1:1 mirror, four units a side and two dummies at each end
parts {
    mirror {device pfet_01v8 w 5 l 2 ratio 1 units 4 dummies 2}
}
