# nfet_01v8_lvt at one input-pair side of linamp: 40 um in eight 5 um fingers, l 0.5, two rows
parts {
    fet_array {device nfet_01v8_lvt w 5 l 0.5 nf 4 rows 2}
}
