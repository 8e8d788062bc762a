# nfet_01v8 with its source on the body net, four fingers
parts {
    fet_array {device nfet_01v8 w 1 l 0.5 nf 4 rows 1 nets {B VSS S VSS}}
}
