# nfet_01v8 1:4 tail mirror of linamp, reference in the middle
parts {
    mirror {device nfet_01v8 w 2 l 1 ratio 4 units 1 dummies 1}
}
