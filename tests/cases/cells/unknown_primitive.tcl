# a primitive the library does not have
parts {
    bjt_array {device npn}
}
