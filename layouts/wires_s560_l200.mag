magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 20630 784
<< metal1 >>
rect 0 140 20000 154
rect 0 70 20000 84
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 70 0 84 0 w2
port 2 nsew
rlabel metal1 20000 70 20000 84 0 w2
port 2 nsew
rlabel metal1 0 140 0 154 0 w3
port 3 nsew
rlabel metal1 20000 140 20000 154 0 w3
port 3 nsew
<< end >>
