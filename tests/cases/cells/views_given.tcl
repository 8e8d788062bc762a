# Refused: a part of a cell file names its own views folder
parts {
    fet_array {device nfet_01v8 w 0.42 l 0.15 nf 1 views /tmp/tarsel_views}
}
