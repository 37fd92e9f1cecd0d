magic
tech sky130A
timestamp 1797746355
<< checkpaint >>
rect -630 -630 20630 706
<< metal1 >>
rect 0 62 20000 76
rect 0 31 20000 45
rect 0 0 20000 14
<< labels >>
rlabel metal1 0 0 0 14 0 w1
port 1 nsew
rlabel metal1 20000 0 20000 14 0 w1
port 1 nsew
rlabel metal1 0 31 0 45 0 w2
port 2 nsew
rlabel metal1 20000 31 20000 45 0 w2
port 2 nsew
rlabel metal1 0 62 0 76 0 w3
port 3 nsew
rlabel metal1 20000 62 20000 76 0 w3
port 3 nsew
<< end >>
