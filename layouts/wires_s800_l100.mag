magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 10630 832
<< metal1 >>
rect 0 188 10000 202
rect 0 94 10000 108
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 94 0 108 0 w2
port 2 nsew
rlabel metal1 10000 94 10000 108 0 w2
port 2 nsew
rlabel metal1 0 188 0 202 0 w3
port 3 nsew
rlabel metal1 10000 188 10000 202 0 w3
port 3 nsew
<< end >>
