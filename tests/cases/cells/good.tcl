# a legal two-finger nfet
parts {
    fet_array {device nfet_01v8 w 0.5 l 0.15 nf 2}
}
