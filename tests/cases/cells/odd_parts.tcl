# parts with a primitive but no parameters
parts {
    fet_array
}
