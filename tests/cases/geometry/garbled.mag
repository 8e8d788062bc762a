magic
tech sky130A
magscale 1 2
timestamp 1797721593
<< nmos >>
rect 125 108 155
<< ndiff >>
rect 72 180 125 192
rect 72 120 80 180
rect 114 120 125 180
rect 72 108 125 120
rect 155 180 208 192
rect 155 120 166 180
rect 200 120 208 180
rect 155 108 208 120
<< ndiffc >>
rect 80 120 114 180
rect 166 120 200 180
<< psubdiff >>
rect 72 20 96 54
rect 216 20 240 54
<< psubdiffcont >>
rect 96 20 216 54
<< poly >>
rect 107 264 173 274
rect 107 230 123 264
rect 157 230 173 264
rect 107 220 173 230
rect 125 192 155 220
rect 125 82 155 108
<< polycont >>
rect 123 230 157 264
<< locali >>
rect 40 230 123 264
rect 157 230 173 264
rect 80 180 114 196
rect 80 104 114 120
rect 166 180 200 196
rect 166 104 200 120
rect 80 20 96 54
rect 216 20 240 54
<< viali >>
rect 6 230 40 264
rect 80 120 114 180
rect 166 120 200 180
rect 240 20 274 54
<< metal1 >>
rect 0 264 46 284
rect 0 230 6 264
rect 40 230 46 264
rect 0 210 46 230
rect 74 180 120 192
rect 74 120 80 180
rect 114 120 120 180
rect 74 34 120 120
rect 160 180 206 266
rect 160 120 166 180
rect 200 120 206 180
rect 160 108 206 120
rect 234 54 280 74
rect 234 20 240 54
rect 274 20 280 54
rect 234 0 280 20
<< labels >>
flabel metal1 74 34 120 80 0 FreeSans 160 0 0 0 S
port 1 nsew
flabel metal1 160 220 206 266 0 FreeSans 160 0 0 0 D
port 2 nsew
flabel metal1 0 210 46 284 0 FreeSans 160 0 0 0 G
port 3 nsew
flabel metal1 234 0 280 74 0 FreeSans 160 0 0 0 B
port 4 nsew
<< end >>
