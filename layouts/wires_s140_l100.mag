magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 10630 700
<< metal1 >>
rect 0 56 10000 70
rect 0 28 10000 42
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 28 0 42 0 w2
port 2 nsew
rlabel metal1 10000 28 10000 42 0 w2
port 2 nsew
rlabel metal1 0 56 0 70 0 w3
port 3 nsew
rlabel metal1 10000 56 10000 70 0 w3
port 3 nsew
<< end >>
