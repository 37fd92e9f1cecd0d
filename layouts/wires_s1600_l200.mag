magic
tech sky130A
timestamp 1797746355
<< checkpaint >>
rect -630 -630 20630 992
<< metal1 >>
rect 0 348 20000 362
rect 0 174 20000 188
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 174 0 188 0 w2
port 2 nsew
rlabel metal1 20000 174 20000 188 0 w2
port 2 nsew
rlabel metal1 0 348 0 362 0 w3
port 3 nsew
rlabel metal1 20000 348 20000 362 0 w3
port 3 nsew
<< end >>
