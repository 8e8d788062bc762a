# pfet_01v8, one finger of w 1.085 at l 0.165 in six rows
parts {
    fet_array {device pfet_01v8 w 1.085 l 0.165 nf 1 rows 6}
}
