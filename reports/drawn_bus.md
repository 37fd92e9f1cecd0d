# The drawn three-wire bus

Written by `python -m quietline` (quietline/production.py) in the run `python -m quietline sample` at 0dafe14 on 2026-12-20.

Three-line buses of buf_8 at eta 7.5 and 1000 um, one production deck each. The equal bus gives every line the middle wire's ground capacitance, as the analytic core and the tables assume. The drawn bus gives its outer wires the edge wire's, as the layout has them. Times are far-end delays from the driver's input in ps, and glitch peaks are in mV.

| kit | figure | equal | drawn | drawn less equal |
|---|---|---|---|---|
| hdll | in phase rise delay | 110.8 | 135.7 | +25.0 |
| hdll | in phase fall delay | 150.1 | 168.1 | +18.0 |
| hdll | glitch low peak | 669.2 | 526.6 | -142.6 |
| hdll | out phase rise delay | 613.1 | 616.9 | +3.8 |
| hdll | out phase fall delay | 321.6 | 322.7 | +1.1 |
| hdll | quiet rise delay | 265.3 | 263.9 | -1.4 |
| hdll | glitch high peak | 1216.4 | 1070.5 | -145.9 |
| hdll | quiet fall delay | 240.5 | 239.8 | -0.7 |
| hd | in phase rise delay | 110.8 | 134.3 | +23.5 |
| hd | in phase fall delay | 145.0 | 162.5 | +17.4 |
| hd | glitch low peak | 698.1 | 551.5 | -146.5 |
| hd | out phase rise delay | 574.8 | 579.5 | +4.6 |
| hd | out phase fall delay | 322.2 | 320.0 | -2.2 |
| hd | quiet rise delay | 256.4 | 254.5 | -1.9 |
| hd | glitch high peak | 1218.6 | 1068.3 | -150.3 |
| hd | quiet fall delay | 233.3 | 232.3 | -0.9 |
