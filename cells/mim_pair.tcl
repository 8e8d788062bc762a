# Two common-centroid groups of two 5 um units, crossed, in a ring of dummies
parts {
    mimcap_array {w 5 l 5 rows 2 columns 2 groups {{A B} {B A}} dummies 1}
}
