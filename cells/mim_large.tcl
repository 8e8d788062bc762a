# Two common-centroid groups of eight 8 um units on a 4 x 4 grid, in a ring of dummies
parts {
    mimcap_array {w 8 l 8 rows 4 columns 4 groups {{A B B A} {B A A B} {B A A B} {A B B A}} dummies 1}
}
