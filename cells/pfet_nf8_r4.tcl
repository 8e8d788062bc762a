# pfet_01v8, eight fingers in each of four rows
parts {
    fet_array {device pfet_01v8 w 2 l 0.5 nf 8 rows 4}
}
