magic
tech sky130A
timestamp 1797746355
<< checkpaint >>
rect -630 -630 10630 992
<< metal1 >>
rect 0 348 10000 362
rect 0 174 10000 188
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 174 0 188 0 w2
port 2 nsew
rlabel metal1 10000 174 10000 188 0 w2
port 2 nsew
rlabel metal1 0 348 0 362 0 w3
port 3 nsew
rlabel metal1 10000 348 10000 362 0 w3
port 3 nsew
<< end >>
