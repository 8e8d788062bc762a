# parameters that are not a dict
parts {
    fet_array {device nfet_01v8 w}
}
