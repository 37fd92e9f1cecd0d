magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 10630 784
<< metal1 >>
rect 0 140 10000 154
rect 0 70 10000 84
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 70 0 84 0 w2
port 2 nsew
rlabel metal1 10000 70 10000 84 0 w2
port 2 nsew
rlabel metal1 0 140 0 154 0 w3
port 3 nsew
rlabel metal1 10000 140 10000 154 0 w3
port 3 nsew
<< end >>
