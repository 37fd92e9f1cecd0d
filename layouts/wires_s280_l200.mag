magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 20630 728
<< metal1 >>
rect 0 84 20000 98
rect 0 42 20000 56
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 42 0 56 0 w2
port 2 nsew
rlabel metal1 20000 42 20000 56 0 w2
port 2 nsew
rlabel metal1 0 84 0 98 0 w3
port 3 nsew
rlabel metal1 20000 84 20000 98 0 w3
port 3 nsew
<< end >>
