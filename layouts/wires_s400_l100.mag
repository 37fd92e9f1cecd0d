magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 10630 752
<< metal1 >>
rect 0 108 10000 122
rect 0 54 10000 68
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 54 0 68 0 w2
port 2 nsew
rlabel metal1 10000 54 10000 68 0 w2
port 2 nsew
rlabel metal1 0 108 0 122 0 w3
port 3 nsew
rlabel metal1 10000 108 10000 122 0 w3
port 3 nsew
<< end >>
