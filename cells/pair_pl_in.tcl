# pfet_01v8_lvt pair at the linamp input-pair size, four units a side in two rows
parts {
    diffpair {device pfet_01v8_lvt w 5 l 0.5 units 4 rows 2 dummies 1}
}
