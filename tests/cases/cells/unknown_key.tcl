# a key the reader does not know
parts {fet_array {device nfet_01v8}}
finger 2
