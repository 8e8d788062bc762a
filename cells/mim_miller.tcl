# linamp Miller capacitor: four 12.06 um units in one group, 1.2 pF at the kit's typical values
parts {
    mimcap_array {w 12.06 l 12.06 rows 2 columns 2}
}
