# Large nfet_01v8 1:3 mirror, reference split in two units for the odd ratio
parts {
    mirror {device nfet_01v8 w 5 l 2 ratio 3 units 2 dummies 2}
}
