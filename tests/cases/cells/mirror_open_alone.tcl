# Refused: a mirror leaves out the left side of its own ring with no ring there to share it
parts {
    mirror {device nfet_01v8 w 0.42 l 0.15 ratio 1 units 2 dummies 1 ring_omit left}
}
