# Timed paths

Written by `python -m quietline` (quietline/paths.py) in the run `python -m quietline sample` at b4e315a on 2026-12-20.

Every victim line of each example bus is timed from its driver's input to its receiver's output by OpenSTA and simulated directly with N = 40 ladders on the extracted cell netlists. With the Liberty and SPEF alone OpenSTA grounds every coupling capacitor, so its paths are compared with a direct run whose coupling capacitors are tied to ground. With the SDF, its min and max paths are compared with the direct in-phase and out-phase runs. The bound is 10% on the whole path, and the worst path counts. Times are in ps.

| kit | bus | line | files | path | OpenSTA | direct | error |
|---|---|---|---|---|---|---|---|
| hdll | bus_two_buf_8_193um | 1 | SPEF | max | 205.0 | 207.0 | -0.96 % |
| hdll | bus_two_buf_8_193um | 1 | SPEF | min | 148.9 | 150.3 | -0.93 % |
| hdll | bus_two_buf_8_193um | 2 | SPEF | max | 205.0 | 207.0 | -0.96 % |
| hdll | bus_two_buf_8_193um | 2 | SPEF | min | 148.9 | 150.3 | -0.93 % |
| hdll | bus_two_buf_8_1010um | 1 | SPEF | max | 311.5 | 316.2 | -1.50 % |
| hdll | bus_two_buf_8_1010um | 1 | SPEF | min | 276.4 | 279.9 | -1.28 % |
| hdll | bus_two_buf_8_1010um | 2 | SPEF | max | 311.5 | 316.2 | -1.50 % |
| hdll | bus_two_buf_8_1010um | 2 | SPEF | min | 276.4 | 279.9 | -1.28 % |
| hdll | bus_three_buf_8_193um | 2 | SPEF | max | 209.8 | 212.1 | -1.09 % |
| hdll | bus_three_buf_8_193um | 2 | SPEF | min | 156.1 | 157.3 | -0.80 % |
| hdll | bus_three_buf_8_1010um | 2 | SPEF | max | 338.9 | 342.0 | -0.91 % |
| hdll | bus_three_buf_8_1010um | 2 | SPEF | min | 309.5 | 314.1 | -1.45 % |
| hd | bus_two_buf_8_193um | 1 | SPEF | max | 194.2 | 195.5 | -0.67 % |
| hd | bus_two_buf_8_193um | 1 | SPEF | min | 146.1 | 148.1 | -1.34 % |
| hd | bus_two_buf_8_193um | 1 | SDF | min | 134.2 | 134.2 | +0.05 % |
| hd | bus_two_buf_8_193um | 1 | SDF | max | 203.2 | 202.8 | +0.21 % |
| hd | bus_two_buf_8_193um | 2 | SPEF | max | 194.2 | 195.5 | -0.67 % |
| hd | bus_two_buf_8_193um | 2 | SPEF | min | 146.1 | 148.1 | -1.34 % |
| hd | bus_two_buf_8_193um | 2 | SDF | min | 134.2 | 134.2 | +0.05 % |
| hd | bus_two_buf_8_193um | 2 | SDF | max | 203.2 | 202.8 | +0.21 % |
| hd | bus_two_buf_8_1010um | 1 | SPEF | max | 295.4 | 297.3 | -0.67 % |
| hd | bus_two_buf_8_1010um | 1 | SPEF | min | 266.0 | 271.6 | -2.09 % |
| hd | bus_two_buf_8_1010um | 1 | SDF | min | 203.9 | 203.4 | +0.24 % |
| hd | bus_two_buf_8_1010um | 1 | SDF | max | 365.6 | 364.0 | +0.45 % |
| hd | bus_two_buf_8_1010um | 2 | SPEF | max | 295.4 | 297.3 | -0.67 % |
| hd | bus_two_buf_8_1010um | 2 | SPEF | min | 266.0 | 271.6 | -2.09 % |
| hd | bus_two_buf_8_1010um | 2 | SDF | min | 203.9 | 203.4 | +0.24 % |
| hd | bus_two_buf_8_1010um | 2 | SDF | max | 365.6 | 364.0 | +0.45 % |
| hd | bus_three_buf_8_193um | 2 | SPEF | max | 198.8 | 200.3 | -0.75 % |
| hd | bus_three_buf_8_193um | 2 | SPEF | min | 152.8 | 154.6 | -1.17 % |
| hd | bus_three_buf_8_1010um | 2 | SPEF | max | 320.7 | 321.5 | -0.25 % |
| hd | bus_three_buf_8_1010um | 2 | SPEF | min | 297.7 | 304.0 | -2.08 % |

The worst path is hd bus_two_buf_8_1010um line 1, SPEF min, at -2.09 %.

## Grounding gap

The slower quiet level of the coupled bus against the grounded bus, both direct runs of the max path: the error of a timer that ignores crosstalk.

| kit | bus | grounded | quiet | gap |
|---|---|---|---|---|
| hdll | bus_two_buf_8_193um | 207.0 | 206.9 | -0.1 % |
| hdll | bus_two_buf_8_1010um | 316.2 | 312.1 | -1.3 % |
| hdll | bus_three_buf_8_193um | 212.1 | 211.9 | -0.1 % |
| hdll | bus_three_buf_8_1010um | 342.0 | 338.3 | -1.1 % |
| hd | bus_two_buf_8_193um | 195.5 | 195.4 | -0.1 % |
| hd | bus_two_buf_8_1010um | 297.3 | 292.3 | -1.7 % |
| hd | bus_three_buf_8_193um | 200.3 | 200.0 | -0.2 % |
| hd | bus_three_buf_8_1010um | 321.5 | 315.6 | -1.8 % |

## SDF paths not compared

No SDF is written for these lines, because a table that their SDF needs was left out by the unseen-point check (`quietline:sdf:*` on `signoff/pending`).

- hdll bus_two_buf_8_193um line 1
- hdll bus_two_buf_8_193um line 2
- hdll bus_two_buf_8_1010um line 1
- hdll bus_two_buf_8_1010um line 2
- hdll bus_three_buf_8_193um line 2
- hdll bus_three_buf_8_1010um line 2
- hd bus_three_buf_8_193um line 2
- hd bus_three_buf_8_1010um line 2
