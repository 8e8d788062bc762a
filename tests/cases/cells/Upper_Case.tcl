# cell names must be lower case
parts {
    fet_array {device nfet_01v8}
}
