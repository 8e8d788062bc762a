# pfet_01v8, one finger of w 0.42 at l 0.165, whose gate is shorter than its contact
parts {
    fet_array {device pfet_01v8 w 0.42 l 0.165 nf 1 rows 1}
}
