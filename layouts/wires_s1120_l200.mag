magic
tech sky130A
timestamp 1797746355
<< checkpaint >>
rect -630 -630 20630 896
<< metal1 >>
rect 0 252 20000 266
rect 0 126 20000 140
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 126 0 140 0 w2
port 2 nsew
rlabel metal1 20000 126 20000 140 0 w2
port 2 nsew
rlabel metal1 0 252 0 266 0 w3
port 3 nsew
rlabel metal1 20000 252 20000 266 0 w3
port 3 nsew
<< end >>
