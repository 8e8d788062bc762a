# Smallest legal pfet_01v8 mirror: 1:1, two units a side, one dummy at each end
parts {
    mirror {device pfet_01v8 w 0.42 l 0.15 ratio 1 units 2 dummies 1}
}
