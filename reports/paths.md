# Timed paths

Written by `python -m quietline` (quietline/export/timed_paths.py) in the run `python -m quietline models` at b197f69 on 2026-12-21.

Every victim line of each example bus is timed from its driver's input to its receiver's output by OpenSTA and simulated directly with N = 40 ladders on the extracted cell netlists. With the Liberty and SPEF alone OpenSTA grounds every coupling capacitor, so its paths are compared with a direct run whose coupling capacitors are tied to ground. With the SDF, its min and max paths are compared with the direct in-phase and out-phase runs. The bound is 10% on the whole path, and the worst path counts. Times are in ps.

## Buses

The worst error of each bus over its victim lines, or the arrival tables that its SDF lacks, which the unseen-point check left out (`quietline:sdf:*` on `signoff/pending`).

| kit | bus | SPEF min and max | SDF min | SDF max |
|---|---|---|---|---|
| hdll | bus_two_buf_8_193um | -0.96 % | no SDF, lacks arrival.out_phase.rise.near | no SDF |
| hdll | bus_two_buf_8_1010um | -1.50 % | no SDF, lacks arrival.out_phase.rise.near | no SDF |
| hdll | bus_three_buf_8_186um | -1.07 % | no SDF, lacks arrival.out_phase.rise.near | no SDF |
| hdll | bus_three_buf_8_1047um | -1.63 % | no SDF, lacks arrival.out_phase.rise.near | no SDF |
| hdll | bus_two_a22oi_1_40um | +2.17 % | no SDF, lacks arrival.out_phase.rise.receiver | no SDF |
| hdll | bus_two_a22oi_1_120um | +2.05 % | no SDF, lacks arrival.out_phase.rise.receiver | no SDF |
| hdll | bus_three_a22oi_1_40um | +2.05 % | no SDF, lacks arrival.out_phase.rise.receiver | no SDF |
| hdll | bus_three_a22oi_1_118um | +1.99 % | no SDF, lacks arrival.out_phase.rise.receiver | no SDF |
| hd | bus_two_buf_8_193um | -1.34 % | no SDF, lacks arrival.out_phase.rise.near | no SDF |
| hd | bus_two_buf_8_1010um | -2.09 % | no SDF, lacks arrival.out_phase.rise.near | no SDF |
| hd | bus_three_buf_8_193um | -1.17 % | +0.00 % | -0.03 % |
| hd | bus_three_buf_8_1010um | -2.08 % | +0.05 % | +0.04 % |
| hd | bus_two_a22oi_1_42um | +2.85 % | +0.04 % | +0.17 % |
| hd | bus_two_a22oi_1_122um | +2.09 % | no SDF, bus_two_a22oi_1_122um line 1 interconnect rise: the triple (-0.001876:0.001349:-0.046347) ns is not ordered min, typ, max; the writer refuses it | no SDF |
| hd | bus_three_a22oi_1_40um | +2.76 % | no SDF, lacks arrival.out_phase.rise.receiver | no SDF |
| hd | bus_three_a22oi_1_120um | +2.08 % | no SDF, lacks arrival.out_phase.rise.receiver | no SDF |

## Paths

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
| hdll | bus_three_buf_8_186um | 2 | SPEF | max | 209.1 | 211.3 | -1.07 % |
| hdll | bus_three_buf_8_186um | 2 | SPEF | min | 155.0 | 156.3 | -0.83 % |
| hdll | bus_three_buf_8_1047um | 2 | SPEF | max | 347.9 | 350.1 | -0.63 % |
| hdll | bus_three_buf_8_1047um | 2 | SPEF | min | 317.8 | 323.1 | -1.63 % |
| hdll | bus_two_a22oi_1_40um | 1 | SPEF | max | 395.2 | 400.0 | -1.19 % |
| hdll | bus_two_a22oi_1_40um | 1 | SPEF | min | 208.6 | 204.2 | +2.17 % |
| hdll | bus_two_a22oi_1_40um | 2 | SPEF | max | 395.2 | 400.0 | -1.19 % |
| hdll | bus_two_a22oi_1_40um | 2 | SPEF | min | 208.6 | 204.2 | +2.17 % |
| hdll | bus_two_a22oi_1_120um | 1 | SPEF | max | 543.2 | 548.7 | -1.00 % |
| hdll | bus_two_a22oi_1_120um | 1 | SPEF | min | 280.1 | 274.5 | +2.05 % |
| hdll | bus_two_a22oi_1_120um | 2 | SPEF | max | 543.2 | 548.7 | -1.00 % |
| hdll | bus_two_a22oi_1_120um | 2 | SPEF | min | 280.1 | 274.5 | +2.05 % |
| hdll | bus_three_a22oi_1_40um | 2 | SPEF | max | 416.5 | 420.9 | -1.04 % |
| hdll | bus_three_a22oi_1_40um | 2 | SPEF | min | 218.4 | 214.0 | +2.05 % |
| hdll | bus_three_a22oi_1_118um | 2 | SPEF | max | 593.2 | 599.5 | -1.04 % |
| hdll | bus_three_a22oi_1_118um | 2 | SPEF | min | 304.2 | 298.2 | +1.99 % |
| hd | bus_two_buf_8_193um | 1 | SPEF | max | 194.2 | 195.5 | -0.67 % |
| hd | bus_two_buf_8_193um | 1 | SPEF | min | 146.1 | 148.1 | -1.34 % |
| hd | bus_two_buf_8_193um | 2 | SPEF | max | 194.2 | 195.5 | -0.67 % |
| hd | bus_two_buf_8_193um | 2 | SPEF | min | 146.1 | 148.1 | -1.34 % |
| hd | bus_two_buf_8_1010um | 1 | SPEF | max | 295.4 | 297.3 | -0.67 % |
| hd | bus_two_buf_8_1010um | 1 | SPEF | min | 266.0 | 271.6 | -2.09 % |
| hd | bus_two_buf_8_1010um | 2 | SPEF | max | 295.4 | 297.3 | -0.67 % |
| hd | bus_two_buf_8_1010um | 2 | SPEF | min | 266.0 | 271.6 | -2.09 % |
| hd | bus_three_buf_8_193um | 2 | SPEF | max | 198.8 | 200.3 | -0.75 % |
| hd | bus_three_buf_8_193um | 2 | SPEF | min | 152.8 | 154.6 | -1.17 % |
| hd | bus_three_buf_8_193um | 2 | SDF | min | 124.1 | 124.1 | +0.00 % |
| hd | bus_three_buf_8_193um | 2 | SDF | max | 217.6 | 217.7 | -0.03 % |
| hd | bus_three_buf_8_1010um | 2 | SPEF | max | 320.7 | 321.5 | -0.25 % |
| hd | bus_three_buf_8_1010um | 2 | SPEF | min | 297.7 | 304.0 | -2.08 % |
| hd | bus_three_buf_8_1010um | 2 | SDF | min | 152.8 | 152.7 | +0.05 % |
| hd | bus_three_buf_8_1010um | 2 | SDF | max | 516.7 | 516.5 | +0.04 % |
| hd | bus_two_a22oi_1_42um | 1 | SPEF | max | 358.0 | 360.8 | -0.78 % |
| hd | bus_two_a22oi_1_42um | 1 | SPEF | min | 203.9 | 198.2 | +2.85 % |
| hd | bus_two_a22oi_1_42um | 1 | SDF | min | 179.7 | 179.7 | +0.04 % |
| hd | bus_two_a22oi_1_42um | 1 | SDF | max | 406.0 | 405.3 | +0.17 % |
| hd | bus_two_a22oi_1_42um | 2 | SPEF | max | 358.0 | 360.8 | -0.78 % |
| hd | bus_two_a22oi_1_42um | 2 | SPEF | min | 203.9 | 198.2 | +2.85 % |
| hd | bus_two_a22oi_1_42um | 2 | SDF | min | 179.7 | 179.7 | +0.04 % |
| hd | bus_two_a22oi_1_42um | 2 | SDF | max | 406.0 | 405.3 | +0.17 % |
| hd | bus_two_a22oi_1_122um | 1 | SPEF | max | 492.3 | 495.4 | -0.63 % |
| hd | bus_two_a22oi_1_122um | 1 | SPEF | min | 271.5 | 266.0 | +2.09 % |
| hd | bus_two_a22oi_1_122um | 2 | SPEF | max | 492.3 | 495.4 | -0.63 % |
| hd | bus_two_a22oi_1_122um | 2 | SPEF | min | 271.5 | 266.0 | +2.09 % |
| hd | bus_three_a22oi_1_40um | 2 | SPEF | max | 369.8 | 372.9 | -0.82 % |
| hd | bus_three_a22oi_1_40um | 2 | SPEF | min | 209.9 | 204.3 | +2.76 % |
| hd | bus_three_a22oi_1_120um | 2 | SPEF | max | 532.9 | 536.6 | -0.68 % |
| hd | bus_three_a22oi_1_120um | 2 | SPEF | min | 292.5 | 286.5 | +2.08 % |

The worst path is hd bus_two_a22oi_1_42um line 1, SPEF min, at +2.85 %.

## Grounding gap

The slower quiet level of the coupled bus against the grounded bus, both direct runs of the max path: the error of a timer that ignores crosstalk.

| kit | bus | grounded | quiet | gap |
|---|---|---|---|---|
| hdll | bus_two_buf_8_193um | 207.0 | 206.9 | -0.1 % |
| hdll | bus_two_buf_8_1010um | 316.2 | 312.1 | -1.3 % |
| hdll | bus_three_buf_8_186um | 211.3 | 211.1 | -0.1 % |
| hdll | bus_three_buf_8_1047um | 350.1 | 346.2 | -1.1 % |
| hdll | bus_two_a22oi_1_40um | 400.0 | 399.3 | -0.2 % |
| hdll | bus_two_a22oi_1_120um | 548.7 | 544.4 | -0.8 % |
| hdll | bus_three_a22oi_1_40um | 420.9 | 419.2 | -0.4 % |
| hdll | bus_three_a22oi_1_118um | 599.5 | 590.7 | -1.5 % |
| hd | bus_two_buf_8_193um | 195.5 | 195.4 | -0.1 % |
| hd | bus_two_buf_8_1010um | 297.3 | 292.3 | -1.7 % |
| hd | bus_three_buf_8_193um | 200.3 | 200.0 | -0.2 % |
| hd | bus_three_buf_8_1010um | 321.5 | 315.6 | -1.8 % |
| hd | bus_two_a22oi_1_42um | 360.8 | 360.0 | -0.2 % |
| hd | bus_two_a22oi_1_122um | 495.4 | 490.7 | -1.0 % |
| hd | bus_three_a22oi_1_40um | 372.9 | 371.3 | -0.4 % |
| hd | bus_three_a22oi_1_120um | 536.6 | 527.7 | -1.6 % |
