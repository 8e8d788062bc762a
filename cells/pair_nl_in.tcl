# nfet_01v8_lvt pair at the linamp input-pair size, four units a side in one row
parts {
    diffpair {device nfet_01v8_lvt w 5 l 0.5 units 4 rows 1 dummies 1}
}
