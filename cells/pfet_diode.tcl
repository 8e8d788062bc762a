# pfet_01v8_lvt diode with its source on the body net, eight fingers in two rows
parts {
    fet_array {device pfet_01v8_lvt w 2 l 1 nf 4 rows 2 nets {G BIAS D BIAS S VDD B VDD}}
}
