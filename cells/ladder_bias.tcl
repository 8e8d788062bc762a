# linamp bias resistor: four 0p69 segments of 12 um, about 25 kOhm at tt, one dummy at each end
parts {
    res_ladder {width 0p69 length 12 segments 4 dummies 1}
}
