magic
tech sky130A
timestamp 1797746355
<< checkpaint >>
rect -630 -630 10630 862
<< metal1 >>
rect 0 218 10000 232
rect 0 109 10000 123
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 10000 0 10000 14 0 w1
port 1 nsew
rlabel metal1 0 109 0 123 0 w2
port 2 nsew
rlabel metal1 10000 109 10000 123 0 w2
port 2 nsew
rlabel metal1 0 218 0 232 0 w3
port 3 nsew
rlabel metal1 10000 218 10000 232 0 w3
port 3 nsew
<< end >>
