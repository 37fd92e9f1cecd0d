magic
tech sky130A
timestamp 1797746355
<< checkpaint >>
rect -630 -630 20630 862
<< metal1 >>
rect 0 218 20000 232
rect 0 109 20000 123
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 109 0 123 0 w2
port 2 nsew
rlabel metal1 20000 109 20000 123 0 w2
port 2 nsew
rlabel metal1 0 218 0 232 0 w3
port 3 nsew
rlabel metal1 20000 218 20000 232 0 w3
port 3 nsew
<< end >>
