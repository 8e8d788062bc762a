# pfet_01v8 1:2 summing-source mirror of linamp
parts {
    mirror {device pfet_01v8 w 2 l 1 ratio 2 units 1 dummies 1}
}
