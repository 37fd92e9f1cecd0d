magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 10630 728
<< metal1 >>
rect 0 84 10000 98
rect 0 42 10000 56
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 42 0 56 0 w2
port 2 nsew
rlabel metal1 10000 42 10000 56 0 w2
port 2 nsew
rlabel metal1 0 84 0 98 0 w3
port 3 nsew
rlabel metal1 10000 84 10000 98 0 w3
port 3 nsew
<< end >>
