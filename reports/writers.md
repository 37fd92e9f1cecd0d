# Writers and tool runs

Written by `python -m quietline` (quietline/export/writers.py) in the run `python -m quietline models` at b197f69 on 2026-12-21.

Each example bus is a Verilog netlist of drivers, wires and inv_2 receivers at a point between table nodes. Each driver switches the pin of the arc that the tables name, and its other inputs are tied to that arc's side state. Its SPEF holds the production ladder of every line with its coupling, and its SDF the (min:typ:max) triples of the victim lines from the parts of the in-phase, slower quiet and out-phase arrival tables. OpenSTA reads the Liberty, Verilog and SPEF, and the SDF where one is written, and every warning or error line fails the run. Path delays are OpenSTA's arrival at the receiver's output in ns.

| kit | bus | eta | length um | pin | side inputs | victims | SPEF max | SPEF min | SDF max | SDF min |
|---|---|---|---|---|---|---|---|---|---|---|
| hdll | bus_two_buf_8_193um | 0.98374 | 192.932 | A | none | 1, 2 | 0.2050 | 0.1489 | not written | not written |
| hdll | bus_two_buf_8_1010um | 0.98374 | 1009.61 | A | none | 1, 2 | 0.3115 | 0.2764 | not written | not written |
| hdll | bus_three_buf_8_186um | 3.21243 | 186.114 | A | none | 2 | 0.2091 | 0.1550 | not written | not written |
| hdll | bus_three_buf_8_1047um | 3.21243 | 1046.6 | A | none | 2 | 0.3479 | 0.3178 | not written | not written |
| hdll | bus_two_a22oi_1_40um | 0.98374 | 39.7711 | A2 | A1=1, B1=1, B2=0 | 1, 2 | 0.3952 | 0.2086 | not written | not written |
| hdll | bus_two_a22oi_1_120um | 0.98374 | 120.266 | A2 | A1=1, B1=1, B2=0 | 1, 2 | 0.5432 | 0.2801 | not written | not written |
| hdll | bus_three_a22oi_1_40um | 3.21243 | 40.4436 | A2 | A1=1, B1=1, B2=0 | 2 | 0.4165 | 0.2184 | not written | not written |
| hdll | bus_three_a22oi_1_118um | 3.21243 | 118.266 | A2 | A1=1, B1=1, B2=0 | 2 | 0.5932 | 0.3042 | not written | not written |
| hd | bus_two_buf_8_193um | 0.98374 | 192.932 | A | none | 1, 2 | 0.1942 | 0.1461 | not written | not written |
| hd | bus_two_buf_8_1010um | 0.98374 | 1009.61 | A | none | 1, 2 | 0.2954 | 0.2660 | not written | not written |
| hd | bus_three_buf_8_193um | 3.13228 | 192.932 | A | none | 2 | 0.1988 | 0.1528 | 0.2176 | 0.1241 |
| hd | bus_three_buf_8_1010um | 3.13228 | 1009.61 | A | none | 2 | 0.3207 | 0.2977 | 0.5167 | 0.1528 |
| hd | bus_two_a22oi_1_42um | 1.02744 | 41.8227 | A2 | A1=1, B1=1, B2=0 | 1, 2 | 0.3580 | 0.2039 | 0.4060 | 0.1797 |
| hd | bus_two_a22oi_1_122um | 1.02744 | 122.299 | A2 | A1=1, B1=1, B2=0 | 1, 2 | 0.4923 | 0.2715 | not written | not written |
| hd | bus_three_a22oi_1_40um | 3.13228 | 39.7711 | A2 | A1=1, B1=1, B2=0 | 2 | 0.3698 | 0.2099 | not written | not written |
| hd | bus_three_a22oi_1_120um | 3.13228 | 120.266 | A2 | A1=1, B1=1, B2=0 | 2 | 0.5329 | 0.2925 | not written | not written |

## SDF not written

Each bus below lacks the arrival tables named, which the unseen-point check left out.

| kit | bus | table lacking | reason |
|---|---|---|---|
| hdll | bus_two_buf_8_193um | arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 2.912 times its bound at a node, and held-out worst -46.39 % or -202.99 ps (bound 5 % or 2 ps) at eta 2.45 and 1321 um |
| hdll | bus_two_buf_8_1010um | arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 2.912 times its bound at a node, and held-out worst -46.39 % or -202.99 ps (bound 5 % or 2 ps) at eta 2.45 and 1321 um |
| hdll | bus_three_buf_8_186um | arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 1.595 times its bound at a node, and held-out worst -11.56 % or -36.69 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll | bus_three_buf_8_1047um | arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 1.595 times its bound at a node, and held-out worst -11.56 % or -36.69 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll | bus_two_a22oi_1_40um | arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.522 times its bound at a node, and held-out worst +62.17 % or +431.00 ps (bound 5 % or 2 ps) at eta 2.32 and 160.4 um |
| hdll | bus_two_a22oi_1_120um | arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.522 times its bound at a node, and held-out worst +62.17 % or +431.00 ps (bound 5 % or 2 ps) at eta 2.32 and 160.4 um |
| hdll | bus_three_a22oi_1_40um | arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.070 times its bound at a node, and held-out worst -37.34 % or -441.29 ps (bound 5 % or 2 ps) at eta 2.77 and 157.3 um |
| hdll | bus_three_a22oi_1_118um | arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.070 times its bound at a node, and held-out worst -37.34 % or -441.29 ps (bound 5 % or 2 ps) at eta 2.77 and 157.3 um |
| hd | bus_two_buf_8_193um | arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 3.172 times its bound at a node, and held-out worst +64.38 % or +97.51 ps (bound 5 % or 2 ps) at eta 1.76 and 752.4 um |
| hd | bus_two_buf_8_1010um | arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 3.172 times its bound at a node, and held-out worst +64.38 % or +97.51 ps (bound 5 % or 2 ps) at eta 1.76 and 752.4 um |
| hd | bus_two_a22oi_1_122um | none | bus_two_a22oi_1_122um line 1 interconnect rise: the triple (-0.001876:0.001349:-0.046347) ns is not ordered min, typ, max; the writer refuses it |
| hd | bus_three_a22oi_1_40um | arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 1.878 times its bound at a node, and held-out worst +54.31 % or +236.60 ps (bound 5 % or 2 ps) at eta 7.95 and 57.3 um |
| hd | bus_three_a22oi_1_120um | arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 1.878 times its bound at a node, and held-out worst +54.31 % or +236.60 ps (bound 5 % or 2 ps) at eta 7.95 and 57.3 um |

## Liberty files

OpenSTA reads every Liberty file written, at every corner, and names the cells it read.

| kit | corner | cells |
|---|---|---|
| hdll | ff_100C_1v95 | buf_8, clkbuf_4 |
| hdll | ss_n40C_1v44 | clkbuf_4 |
| hdll | tt_025C_1v80 | a22oi_1, buf_8, clkbuf_4, inv_2, mux2_1, nand2_1, nand3_1, nor2_1 |
| hd | ff_100C_1v95 | buf_8, clkbuf_4 |
| hd | ss_n40C_1v44 | a22oi_1, clkbuf_4, nand3_1 |
| hd | tt_025C_1v80 | a22oi_1, buf_8, clkbuf_4, inv_2, mux2_1, nand2_1, nand3_1, nor2_1 |

## Yosys

Each design is mapped onto each kit's library at tt_025C_1v80 with `abc -liberty` and timed by OpenSTA. gated_word is mapped with ABC's buffering and sizing as well (`-constr` with the kit's inv_2 driving every input and 5 fF on every output, `-D 300`). No design names a cell. The cells are those that ABC chose, with their counts in the mapped netlist.

| kit | design | cells | max arrival ns | min arrival ns |
|---|---|---|---|---|
| hdll | adder4 | inv_2 12, nand2_1 13, nor2_1 26 | 1.0619 | 0.1700 |
| hdll | mux4 | a22oi_1 2, mux2_1 3, nand2_1 1, nand3_1 1 | 0.7313 | 0.0809 |
| hdll | gated_word | buf_8 13, clkbuf_4 1, nand2_1 128 | 0.3851 | 0.0604 |
| hd | adder4 | inv_2 12, nand2_1 13, nor2_1 26 | 0.9259 | 0.1597 |
| hd | mux4 | a22oi_1 2, mux2_1 3, nand2_1 1, nand3_1 1 | 0.6348 | 0.0829 |
| hd | gated_word | buf_8 13, clkbuf_4 1, nand2_1 128 | 0.3440 | 0.0632 |

ABC chose every cell of the hdll library at least once.

ABC chose every cell of the hd library at least once.
