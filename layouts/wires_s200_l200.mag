magic
tech sky130A
timestamp 1797746354
<< checkpaint >>
rect -630 -630 20630 712
<< metal1 >>
rect 0 68 20000 82
rect 0 34 20000 48
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 34 0 48 0 w2
port 2 nsew
rlabel metal1 20000 34 20000 48 0 w2
port 2 nsew
rlabel metal1 0 68 0 82 0 w3
port 3 nsew
rlabel metal1 20000 68 20000 82 0 w3
port 3 nsew
<< end >>
