# deliberately unbalanced braces
parts {
    fet_array {device nfet_01v8 w 0.42
}
