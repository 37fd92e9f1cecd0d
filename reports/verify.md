# Unseen-point check of the tables

Written by `python -m quietline` (quietline/crosstalk/verify.py) in the run `python -m quietline models` at edd2f15 on 2026-12-21.

Each twin pair and topology is checked at 16 held-out points from a scrambled Sobol sequence of its own (seed 34), at 5 fixed points at the largest eta on the longest lines and in the last interval of both axes, and at the fixed points that some pairs name for a topology, the same points for both twins, on the pair's shared axes. Each point is simulated directly with N = 40 ladders on the extracted cell netlists through the production deck template, and set against the value read from the fit's tables. The bound is 5 % or 2 ps, whichever is larger, on arrivals and slews, and 20 mV on glitch peaks, and the worst point of each table counts. A table that misses is left out of `build/tables` and stands on `signoff/pending` by name with its error. A table whose fit's predictive standard deviation passes its bound at any node is left out as uncertain in the same way, whatever its held-out points give.

The check took 23 s of wall time.

## Error histograms

Errors as shares of the bound, over every output, edge, topology and held-out point of a mode. `build/verify/histograms.png` draws the same counts.

| pair | kit | mode | under 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 and over |
|---|---|---|---|---|---|---|---|
| a22oi_1 | hdll | in-phase | 504 | 0 | 0 | 0 | 0 |
| a22oi_1 | hdll | quiet-start | 504 | 0 | 0 | 0 | 0 |
| a22oi_1 | hdll | quiet-end | 504 | 0 | 0 | 0 | 0 |
| a22oi_1 | hdll | out-phase | 451 | 15 | 10 | 7 | 21 |
| a22oi_1 | hdll | glitch | 120 | 6 | 0 | 0 | 0 |
| a22oi_1 | hd | in-phase | 504 | 0 | 0 | 0 | 0 |
| a22oi_1 | hd | quiet-start | 504 | 0 | 0 | 0 | 0 |
| a22oi_1 | hd | quiet-end | 504 | 0 | 0 | 0 | 0 |
| a22oi_1 | hd | out-phase | 472 | 19 | 7 | 5 | 1 |
| a22oi_1 | hd | glitch | 126 | 0 | 0 | 0 | 0 |
| buf_8 | hdll | in-phase | 548 | 10 | 2 | 0 | 0 |
| buf_8 | hdll | quiet-start | 539 | 17 | 3 | 1 | 0 |
| buf_8 | hdll | quiet-end | 548 | 11 | 1 | 0 | 0 |
| buf_8 | hdll | out-phase | 472 | 37 | 26 | 6 | 19 |
| buf_8 | hdll | glitch | 131 | 8 | 1 | 0 | 0 |
| buf_8 | hd | in-phase | 552 | 8 | 0 | 0 | 0 |
| buf_8 | hd | quiet-start | 539 | 19 | 2 | 0 | 0 |
| buf_8 | hd | quiet-end | 549 | 8 | 3 | 0 | 0 |
| buf_8 | hd | out-phase | 474 | 44 | 17 | 11 | 14 |
| buf_8 | hd | glitch | 126 | 11 | 3 | 0 | 0 |
| clkbuf_4 | hdll | in-phase | 560 | 0 | 0 | 0 | 0 |
| clkbuf_4 | hdll | quiet-start | 559 | 1 | 0 | 0 | 0 |
| clkbuf_4 | hdll | quiet-end | 559 | 1 | 0 | 0 | 0 |
| clkbuf_4 | hdll | out-phase | 502 | 20 | 17 | 7 | 14 |
| clkbuf_4 | hdll | glitch | 137 | 3 | 0 | 0 | 0 |
| clkbuf_4 | hd | in-phase | 533 | 21 | 5 | 1 | 0 |
| clkbuf_4 | hd | quiet-start | 539 | 12 | 9 | 0 | 0 |
| clkbuf_4 | hd | quiet-end | 537 | 22 | 1 | 0 | 0 |
| clkbuf_4 | hd | out-phase | 490 | 30 | 20 | 9 | 11 |
| clkbuf_4 | hd | glitch | 131 | 9 | 0 | 0 | 0 |
| inv_2 | hdll | in-phase | 491 | 10 | 3 | 0 | 0 |
| inv_2 | hdll | quiet-start | 496 | 6 | 2 | 0 | 0 |
| inv_2 | hdll | quiet-end | 495 | 7 | 2 | 0 | 0 |
| inv_2 | hdll | out-phase | 435 | 30 | 24 | 11 | 4 |
| inv_2 | hdll | glitch | 121 | 5 | 0 | 0 | 0 |
| inv_2 | hd | in-phase | 498 | 5 | 1 | 0 | 0 |
| inv_2 | hd | quiet-start | 497 | 6 | 1 | 0 | 0 |
| inv_2 | hd | quiet-end | 494 | 10 | 0 | 0 | 0 |
| inv_2 | hd | out-phase | 432 | 34 | 27 | 6 | 5 |
| inv_2 | hd | glitch | 117 | 7 | 2 | 0 | 0 |
| mux2_1 | hdll | in-phase | 504 | 0 | 0 | 0 | 0 |
| mux2_1 | hdll | quiet-start | 504 | 0 | 0 | 0 | 0 |
| mux2_1 | hdll | quiet-end | 504 | 0 | 0 | 0 | 0 |
| mux2_1 | hdll | out-phase | 465 | 20 | 8 | 2 | 9 |
| mux2_1 | hdll | glitch | 126 | 0 | 0 | 0 | 0 |
| mux2_1 | hd | in-phase | 504 | 0 | 0 | 0 | 0 |
| mux2_1 | hd | quiet-start | 503 | 1 | 0 | 0 | 0 |
| mux2_1 | hd | quiet-end | 503 | 1 | 0 | 0 | 0 |
| mux2_1 | hd | out-phase | 459 | 25 | 6 | 6 | 8 |
| mux2_1 | hd | glitch | 126 | 0 | 0 | 0 | 0 |
| nand3_1 | hdll | in-phase | 504 | 0 | 0 | 0 | 0 |
| nand3_1 | hdll | quiet-start | 504 | 0 | 0 | 0 | 0 |
| nand3_1 | hdll | quiet-end | 504 | 0 | 0 | 0 | 0 |
| nand3_1 | hdll | out-phase | 487 | 5 | 7 | 3 | 2 |
| nand3_1 | hdll | glitch | 126 | 0 | 0 | 0 | 0 |
| nand3_1 | hd | in-phase | 504 | 0 | 0 | 0 | 0 |
| nand3_1 | hd | quiet-start | 504 | 0 | 0 | 0 | 0 |
| nand3_1 | hd | quiet-end | 504 | 0 | 0 | 0 | 0 |
| nand3_1 | hd | out-phase | 471 | 18 | 9 | 6 | 0 |
| nand3_1 | hd | glitch | 126 | 0 | 0 | 0 | 0 |

## Worst point of every table

The worst error of each table as a share of its bound, by output, kit and topology. An entry over 1 misses, and an entry marked u is left out as uncertain.

| table | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| arrival.in_phase.rise.near | 0.04 | 0.03 | 0.04 | 0.04 | 0.04 | 0.05 | 0.03 | 0.10 | 0.07 | 0.05 | 0.04 | 0.07 | 0.03 | 0.01 | 0.03 | 0.04 | 0.06 | 0.04 | 0.02 | 0.02 | 0.02 | 0.03 | 0.08 | 0.06 | 0.05 | 0.04 | 0.05 | 0.04 | 0.04 | 0.04 | 0.05 | 0.02 | 0.02 | 0.11 | 0.05 | 0.05 |
| arrival.in_phase.rise.far | 0.04 | 0.03 | 0.04 | 0.04 | 0.06 | 0.03 | 0.04 | 0.11 | 0.10 | 0.06 | 0.05 | 0.06 | 0.04 | 0.01 | 0.03 | 0.05 | 0.06 | 0.04 | 0.02 | 0.02 | 0.02 | 0.03 | 0.11 | 0.04 | 0.10 | 0.07 | 0.07 | 0.05 | 0.04 | 0.04 | 0.05 | 0.02 | 0.02 | 0.11 | 0.05 | 0.05 |
| arrival.in_phase.rise.receiver | 0.04 | 0.02 | 0.04 | 0.05 | 0.06 | 0.03 | 0.04 | 0.09 | 0.08 | 0.05 | 0.04 | 0.03 | 0.03 | 0.01 | 0.02 | 0.04 | 0.03 | 0.03 | 0.01 | 0.02 | 0.02 | 0.03 | 0.11 | 0.04 | 0.07 | 0.08 | 0.06 | 0.04 | 0.04 | 0.06 | 0.05 | 0.01 | 0.02 | 0.09 | 0.04 | 0.05 |
| arrival.in_phase.fall.near | 0.03 | 0.02 | 0.04 | 0.03 | 0.10 | 0.05 | 0.03 | 0.23 | 0.10 | 0.11 | 0.15 | 0.24 | 0.03 | 0.05 | 0.08 | 0.05 | 0.09 | 0.05 | 0.01 | 0.02 | 0.01 | 0.02 | 0.06 | 0.04 | 0.05 | 0.04 | 0.05 | 0.21 | 0.09 | 0.33 | 0.07 | 0.06 | 0.06 | 0.07 | 0.03 | 0.06 |
| arrival.in_phase.fall.far | 0.03 | 0.02 | 0.04 | 0.02 | 0.10 | 0.04 | 0.07 | 0.23 | 0.11 | 0.10 | 0.09 | 0.25 | 0.04 | 0.05 | 0.08 | 0.05 | 0.09 | 0.05 | 0.01 | 0.02 | 0.01 | 0.03 | 0.05 | 0.04 | 0.10 | 0.05 | 0.07 | 0.22 | 0.09 | 0.35 | 0.07 | 0.06 | 0.06 | 0.07 | 0.03 | 0.07 |
| arrival.in_phase.fall.receiver | 0.02 | 0.01 | 0.02 | 0.02 | 0.06 | 0.03 | 0.04 | 0.18 | 0.10 | 0.04 | 0.09 | 0.10 | 0.04 | 0.04 | 0.06 | 0.04 | 0.04 | 0.04 | 0.01 | 0.02 | 0.01 | 0.02 | 0.03 | 0.04 | 0.07 | 0.07 | 0.06 | 0.11 | 0.05 | 0.18 | 0.05 | 0.06 | 0.05 | 0.06 | 0.02 | 0.05 |
| arrival.quiet_start.rise.near | 0.03 | 0.02 | 0.01 | 0.14 | 0.46 | 0.20 | 0.02 | 0.67 | 0.15 | 0.03 | 0.04 | 0.05 | 0.07 | 0.02 | 0.01 | 0.06 | 0.03 | 0.05 | 0.01 | 0.01 | 0.01 | 0.13 | 0.33 | 0.32 | 0.02 | 0.08 | 0.04 | 0.02 | 0.02 | 0.04 | 0.07 | 0.02 | 0.01 | 0.11 | 0.02 | 0.06 |
| arrival.quiet_start.rise.far | 0.03 | 0.02 | 0.01 | 0.03 | 0.02 | 0.05 | 0.04 | 0.13 | 0.04 | 0.04 | 0.03 | 0.05 | 0.08 | 0.02 | 0.01 | 0.07 | 0.03 | 0.05 | 0.01 | 0.01 | 0.01 | 0.02 | 0.09 | 0.05 | 0.04 | 0.04 | 0.05 | 0.03 | 0.03 | 0.04 | 0.08 | 0.02 | 0.01 | 0.12 | 0.01 | 0.06 |
| arrival.quiet_start.rise.receiver | 0.03 | 0.02 | 0.01 | 0.03 | 0.03 | 0.10 | 0.03 | 0.06 | 0.07 | 0.03 | 0.02 | 0.03 | 0.06 | 0.02 | 0.01 | 0.05 | 0.02 | 0.04 | 0.01 | 0.01 | 0.01 | 0.02 | 0.05 | 0.05 | 0.03 | 0.04 | 0.04 | 0.03 | 0.03 | 0.03 | 0.06 | 0.01 | 0.01 | 0.12 | 0.01 | 0.05 |
| arrival.quiet_start.fall.near | 0.04 | 0.02 | 0.03 | 0.03 | 0.09 | 0.16 | 0.03 | 0.16 | 0.14 | 0.06 | 0.09 | 0.13 | 0.04 | 0.04 | 0.05 | 0.06 | 0.03 | 0.05 | 0.02 | 0.02 | 0.01 | 0.04 | 0.04 | 0.09 | 0.07 | 0.05 | 0.06 | 0.12 | 0.13 | 0.14 | 0.06 | 0.08 | 0.04 | 0.07 | 0.02 | 0.07 |
| arrival.quiet_start.fall.far | 0.04 | 0.02 | 0.03 | 0.03 | 0.49 | 0.12 | 0.04 | 0.21 | 0.10 | 0.06 | 0.09 | 0.17 | 0.04 | 0.04 | 0.05 | 0.07 | 0.03 | 0.06 | 0.02 | 0.02 | 0.02 | 0.06 | 0.73 | 0.08 | 0.08 | 0.09 | 0.05 | 0.13 | 0.13 | 0.13 | 0.06 | 0.08 | 0.04 | 0.07 | 0.01 | 0.07 |
| arrival.quiet_start.fall.receiver | 0.04 | 0.02 | 0.02 | 0.02 | 0.11 | 0.13 | 0.03 | 0.09 | 0.12 | 0.05 | 0.05 | 0.05 | 0.04 | 0.03 | 0.05 | 0.06 | 0.02 | 0.05 | 0.02 | 0.01 | 0.01 | 0.02 | 0.11 | 0.08 | 0.06 | 0.12 | 0.03 | 0.08 | 0.10 | 0.24 | 0.05 | 0.04 | 0.03 | 0.07 | 0.01 | 0.06 |
| arrival.quiet_end.rise.near | 0.03 | 0.02 | 0.02 | 0.05 | 0.53 | 0.06 | 0.02 | 0.50 | 0.16 | 0.04 | 0.04 | 0.09 | 0.05 | 0.01 | 0.03 | 0.07 | 0.03 | 0.07 | 0.01 | 0.03 | 0.02 | 0.04 | 0.18 | 0.07 | 0.03 | 0.13 | 0.16 | 0.05 | 0.03 | 0.11 | 0.06 | 0.02 | 0.02 | 0.12 | 0.01 | 0.07 |
| arrival.quiet_end.rise.far | 0.02 | 0.02 | 0.02 | 0.02 | 0.03 | 0.08 | 0.04 | 0.04 | 0.05 | 0.05 | 0.04 | 0.09 | 0.06 | 0.02 | 0.02 | 0.07 | 0.03 | 0.08 | 0.01 | 0.03 | 0.02 | 0.02 | 0.10 | 0.07 | 0.05 | 0.05 | 0.05 | 0.06 | 0.03 | 0.08 | 0.07 | 0.02 | 0.01 | 0.13 | 0.01 | 0.08 |
| arrival.quiet_end.rise.receiver | 0.03 | 0.02 | 0.02 | 0.02 | 0.03 | 0.10 | 0.03 | 0.05 | 0.07 | 0.05 | 0.03 | 0.06 | 0.05 | 0.02 | 0.02 | 0.06 | 0.02 | 0.06 | 0.01 | 0.03 | 0.01 | 0.02 | 0.06 | 0.06 | 0.05 | 0.04 | 0.04 | 0.03 | 0.03 | 0.05 | 0.06 | 0.02 | 0.02 | 0.12 | 0.01 | 0.06 |
| arrival.quiet_end.fall.near | 0.02 | 0.01 | 0.02 | 0.03 | 0.06 | 0.24 | 0.03 | 0.39 | 0.22 | 0.05 | 0.08 | 0.16 | 0.04 | 0.07 | 0.06 | 0.07 | 0.03 | 0.07 | 0.02 | 0.01 | 0.01 | 0.03 | 0.08 | 0.14 | 0.03 | 0.08 | 0.15 | 0.09 | 0.09 | 0.24 | 0.02 | 0.02 | 0.04 | 0.07 | 0.01 | 0.07 |
| arrival.quiet_end.fall.far | 0.02 | 0.01 | 0.02 | 0.02 | 0.04 | 0.04 | 0.03 | 0.04 | 0.05 | 0.06 | 0.06 | 0.15 | 0.04 | 0.06 | 0.05 | 0.08 | 0.03 | 0.08 | 0.02 | 0.01 | 0.01 | 0.05 | 0.08 | 0.07 | 0.03 | 0.06 | 0.05 | 0.08 | 0.06 | 0.18 | 0.03 | 0.02 | 0.03 | 0.08 | 0.01 | 0.08 |
| arrival.quiet_end.fall.receiver | 0.03 | 0.01 | 0.01 | 0.02 | 0.05 | 0.05 | 0.03 | 0.04 | 0.03 | 0.06 | 0.06 | 0.06 | 0.05 | 0.05 | 0.07 | 0.07 | 0.02 | 0.07 | 0.01 | 0.01 | 0.01 | 0.05 | 0.07 | 0.02 | 0.03 | 0.05 | 0.05 | 0.05 | 0.05 | 0.15 | 0.03 | 0.02 | 0.02 | 0.07 | 0.01 | 0.06 |
| arrival.out_phase.rise.near | 0.18 | 0.31 | 0.14 | 12.88 u | 0.66 | 17.26 | 0.50 | 0.33 | 0.27 | 0.97 | 1.03 | 0.72 | 0.39 | 0.99 | 0.45 | 0.09 | 0.16 | 0.10 | 0.39 | 0.23 | 0.29 | 9.28 u | 2.31 u | 11.31 u | 0.33 | 0.57 | 0.51 | 0.83 | 1.45 | 1.07 | 0.54 | 0.58 | 0.67 | 0.10 | 0.12 | 0.12 |
| arrival.out_phase.rise.far | 0.19 | 0.29 | 0.14 | 0.15 | 0.30 | 0.39 | 0.06 | 0.24 | 0.18 | 0.53 | 0.95 | 0.71 | 0.30 | 0.97 | 0.44 | 0.10 | 0.15 | 0.10 | 0.38 | 0.22 | 0.29 | 0.24 | 0.25 | 0.37 | 0.04 | 0.48 | 0.23 | 0.68 | 1.33 | 1.11 | 0.50 | 0.56 | 0.65 | 0.10 | 0.11 | 0.11 |
| arrival.out_phase.rise.receiver | 0.23 | 10.86 u | 0.07 | 0.02 | 0.03 | 0.04 | 0.04 | 0.17 | 0.10 | 0.07 | 0.26 | 0.26 | 0.11 | 0.09 | 0.11 | 0.08 | 0.20 | 0.09 | 12.43 u | 7.47 u | 7.05 u | 0.02 | 0.05 | 0.04 | 0.08 | 0.18 | 0.14 | 0.14 | 0.23 | 0.35 | 0.17 | 0.13 | 0.11 | 0.08 | 0.07 | 0.10 |
| arrival.out_phase.fall.near | 0.06 | 0.01 | 0.03 | 0.13 | 0.12 | 0.11 | 0.03 | 0.10 | 0.13 | 0.08 | 0.07 | 0.23 | 0.04 | 0.05 | 0.13 | 0.10 | 0.48 | 0.10 | 0.02 | 0.02 | 0.02 | 0.20 | 0.11 | 0.18 | 0.12 | 0.07 | 0.06 | 0.19 | 0.18 | 0.25 | 0.07 | 0.05 | 0.08 | 0.10 | 0.14 | 0.08 |
| arrival.out_phase.fall.far | 0.06 | 0.01 | 0.03 | 0.33 | 0.15 | 9.21 | 0.04 | 0.18 | 0.16 | 0.06 | 0.05 | 0.25 | 0.03 | 0.04 | 0.13 | 0.10 | 0.47 | 0.10 | 0.02 | 0.02 | 0.02 | 0.15 | 0.22 | 7.50 | 0.11 | 0.11 | 0.09 | 0.17 | 0.22 | 0.24 | 0.07 | 0.06 | 0.07 | 0.10 | 0.14 | 0.09 |
| arrival.out_phase.fall.receiver | 0.04 | 0.01 | 0.02 | 0.18 | 0.05 | 0.68 | 0.05 | 0.10 | 0.28 | 0.07 | 0.05 | 0.12 | 0.04 | 0.03 | 0.10 | 0.09 | 0.11 | 0.09 | 0.02 | 0.01 | 0.02 | 0.06 | 0.12 | 0.85 | 0.09 | 0.08 | 0.28 | 0.14 | 0.17 | 0.25 | 0.05 | 0.05 | 0.07 | 0.09 | 0.03 | 0.08 |
| slew.in_phase.rise | 0.03 | 0.00 | 0.01 | 0.23 | 0.26 | 0.23 | 0.36 | 1.02 | 0.53 | 0.13 | 0.12 | 0.25 | 0.08 | 0.09 | 0.09 | 0.06 | 0.12 | 0.07 | 0.00 | 0.00 | 0.01 | 0.27 | 0.26 | 0.42 | 0.12 | 0.14 | 0.12 | 0.16 | 0.15 | 0.09 | 0.08 | 0.07 | 0.13 | 0.07 | 0.02 | 0.05 |
| slew.in_phase.fall | 0.07 | 0.01 | 0.01 | 0.26 | 0.34 | 0.35 | 0.21 | 0.79 | 0.62 | 0.34 | 0.31 | 0.61 | 0.09 | 0.21 | 0.16 | 0.07 | 0.06 | 0.07 | 0.02 | 0.04 | 0.03 | 0.77 | 0.53 | 0.28 | 0.11 | 0.19 | 0.24 | 0.35 | 0.34 | 0.63 | 0.06 | 0.13 | 0.14 | 0.07 | 0.01 | 0.04 |
| slew.quiet_start.rise | 0.09 | 0.01 | 0.02 | 0.12 | 0.21 | 0.29 | 0.54 | 0.44 | 0.29 | 0.16 | 0.08 | 0.41 | 0.12 | 0.09 | 0.15 | 0.10 | 0.06 | 0.11 | 0.04 | 0.01 | 0.02 | 0.30 | 0.37 | 0.35 | 0.14 | 0.12 | 0.31 | 0.18 | 0.11 | 0.29 | 0.12 | 0.04 | 0.08 | 0.16 | 0.02 | 0.11 |
| slew.quiet_start.fall | 0.07 | 0.04 | 0.05 | 0.25 | 0.43 | 0.58 u | 0.41 | 0.39 | 0.61 | 0.26 | 0.29 | 0.59 | 0.14 | 0.29 | 0.17 | 0.10 | 0.05 | 0.11 | 0.04 | 0.03 | 0.04 | 0.22 | 0.48 | 1.14 | 0.12 | 0.15 | 0.22 | 0.21 | 0.27 | 0.85 | 0.12 | 0.10 | 0.13 | 0.16 | 0.03 | 0.18 |
| slew.quiet_end.rise | 0.09 | 0.01 | 0.03 | 0.13 | 0.15 | 0.28 | 0.53 | 0.43 | 0.31 | 0.17 | 0.12 | 0.44 | 0.13 | 0.09 | 0.14 | 0.10 | 0.06 | 0.11 | 0.04 | 0.01 | 0.02 | 0.30 | 0.36 | 0.35 | 0.16 | 0.13 | 0.32 | 0.19 | 0.16 | 0.35 | 0.12 | 0.05 | 0.08 | 0.16 | 0.02 | 0.11 |
| slew.quiet_end.fall | 0.08 | 0.04 | 0.02 | 0.26 | 0.34 | 0.54 | 0.39 | 0.19 | 0.37 | 0.28 | 0.29 | 0.46 | 0.17 | 0.29 | 0.12 | 0.10 | 0.05 | 0.11 | 0.03 | 0.03 | 0.02 | 0.13 | 0.42 | 0.62 | 0.16 | 0.14 | 0.20 | 0.24 | 0.30 | 0.58 | 0.12 | 0.09 | 0.15 | 0.16 | 0.02 | 0.13 |
| slew.out_phase.rise | 0.06 | 1.70 u | 1.16 u | 6.69 | 5.36 u | 13.71 u | 0.36 | 11.35 u | 6.65 u | 0.13 | 10.64 u | 16.93 u | 0.13 | 12.15 u | 14.56 u | 0.10 | 1.72 u | 0.11 | 0.01 | 11.96 | 17.64 | 5.51 u | 4.82 u | 5.94 u | 0.09 | 5.25 u | 9.08 u | 0.18 | 5.91 u | 6.83 u | 0.14 | 19.31 u | 14.79 u | 0.12 | 1.12 u | 0.17 |
| slew.out_phase.fall | 0.06 | 0.04 | 0.08 | 0.38 | 0.41 | 1.10 u | 0.32 | 1.66 u | 1.18 | 0.25 | 0.27 | 0.47 | 0.16 | 0.30 | 0.31 | 0.11 | 1.79 u | 0.14 | 0.04 | 0.04 | 0.05 | 0.41 | 0.44 | 2.04 u | 0.11 | 3.54 u | 0.77 u | 0.25 | 0.29 | 0.72 | 0.12 | 0.11 | 0.28 | 0.19 | 14.17 u | 0.12 |
| glitch.low | 0.05 | 0.01 | 0.02 | 0.25 | 0.54 | 0.30 | 0.16 | 0.49 | 0.22 | 0.07 | 0.12 | 0.40 | 0.04 | 0.06 | 0.24 | 0.09 | 0.12 | 0.09 | 0.02 | 0.05 | 0.05 | 0.15 | 0.23 | 0.50 | 0.12 | 0.22 | 0.24 | 0.28 | 0.09 | 0.42 | 0.05 | 0.10 | 0.16 | 0.10 | 0.06 | 0.10 |
| glitch.high | 0.05 | 0.24 | 0.07 | 0.30 | 0.63 | 0.39 | 0.17 | 0.45 | 0.25 | 0.14 | 0.20 | 0.81 | 0.05 | 0.08 | 0.19 | 0.08 | 0.14 | 0.08 | 0.04 | 0.37 | 0.29 | 0.23 | 0.37 | 0.57 | 0.15 | 0.12 | 0.29 | 0.33 | 0.28 | 0.28 | 0.03 | 0.12 | 0.14 | 0.09 | 0.02 | 0.09 |

49 of the 1224 tables miss, 37 are uncertain, and 51 are left out in all.

| table | reason |
|---|---|
| hd/sky130_fd_sc_hd__a22oi_1/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 1.832 times its bound at a node, and held-out worst +5.78 % or +55.67 ps (bound 5 % or 2 ps) at eta 15.4 and 141 um |
| hd/sky130_fd_sc_hd__a22oi_1/three/arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 1.878 times its bound at a node, and held-out worst +54.31 % or +236.60 ps (bound 5 % or 2 ps) at eta 7.95 and 57.3 um |
| hd/sky130_fd_sc_hd__a22oi_1/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.663 times its bound at a node, and held-out worst -8.51 % or -84.27 ps (bound 5 % or 2 ps) at eta 15.4 and 155.3 um |
| hd/sky130_fd_sc_hd__buf_8/ring/arrival.out_phase.fall.far | held-out worst +46.04 % or +147.16 ps (bound 5 % or 2 ps) at eta 15.4 and 1626 um |
| hd/sky130_fd_sc_hd__buf_8/ring/arrival.out_phase.rise.near | held-out worst +86.32 % or +120.67 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hd/sky130_fd_sc_hd__buf_8/ring/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 1.072 times its bound at a node, and held-out worst +5.48 % or +2.70 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 3.060 times its bound at a node, and held-out worst +68.57 % or +91.67 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/ring/slew.quiet_start.fall | uncertain: the fit's predictive standard deviation reaches 1.071 times its bound at a node |
| hd/sky130_fd_sc_hd__buf_8/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.780 times its bound at a node, and held-out worst +26.81 % or +58.38 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hd/sky130_fd_sc_hd__buf_8/two/arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 3.172 times its bound at a node, and held-out worst +64.38 % or +97.51 ps (bound 5 % or 2 ps) at eta 1.76 and 752.4 um |
| hd/sky130_fd_sc_hd__buf_8/two/slew.out_phase.rise | held-out worst +33.43 % or +162.59 ps (bound 5 % or 2 ps) at eta 2.45 and 1321 um |
| hd/sky130_fd_sc_hd__clkbuf_4/ring/slew.out_phase.fall | held-out worst +5.89 % or +9.18 ps (bound 5 % or 2 ps) at eta 15.4 and 277.7 um |
| hd/sky130_fd_sc_hd__clkbuf_4/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.444 times its bound at a node, and held-out worst +33.26 % or +166.44 ps (bound 5 % or 2 ps) at eta 4.54 and 879.7 um |
| hd/sky130_fd_sc_hd__clkbuf_4/three/slew.in_phase.rise | held-out worst +5.46 % or +2.04 ps (bound 5 % or 2 ps) at eta 14.2 and 262.4 um |
| hd/sky130_fd_sc_hd__clkbuf_4/three/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 3.005 times its bound at a node, and held-out worst -8.30 % or -51.15 ps (bound 5 % or 2 ps) at eta 15.4 and 1007 um |
| hd/sky130_fd_sc_hd__clkbuf_4/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 4.473 times its bound at a node, and held-out worst +56.75 % or +113.79 ps (bound 5 % or 2 ps) at eta 14.2 and 262.4 um |
| hd/sky130_fd_sc_hd__inv_2/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 3.772 times its bound at a node, and held-out worst +84.65 % or +153.14 ps (bound 5 % or 2 ps) at eta 7.95 and 132.9 um |
| hd/sky130_fd_sc_hd__inv_2/three/arrival.out_phase.rise.near | held-out worst +5.15 % or +5.23 ps (bound 5 % or 2 ps) at eta 5.42 and 21.37 um |
| hd/sky130_fd_sc_hd__inv_2/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 4.397 times its bound at a node, and held-out worst +53.22 % or +90.64 ps (bound 5 % or 2 ps) at eta 7.95 and 132.9 um |
| hd/sky130_fd_sc_hd__mux2_1/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 6.784 times its bound at a node, and held-out worst +72.78 % or +313.05 ps (bound 5 % or 2 ps) at eta 14.2 and 134.2 um |
| hd/sky130_fd_sc_hd__mux2_1/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 6.026 times its bound at a node, and held-out worst +60.75 % or +402.89 ps (bound 5 % or 2 ps) at eta 2.77 and 426.8 um |
| hd/sky130_fd_sc_hd__nand3_1/three/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 2.068 times its bound at a node, and held-out worst -8.94 % or -81.94 ps (bound 5 % or 2 ps) at eta 15.4 and 306.5 um |
| hd/sky130_fd_sc_hd__nand3_1/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 1.876 times its bound at a node, and held-out worst -8.59 % or -82.71 ps (bound 5 % or 2 ps) at eta 15.4 and 306.5 um |
| hdll/sky130_fd_sc_hdll__a22oi_1/ring/arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.871 times its bound at a node, and held-out worst -35.24 % or -413.34 ps (bound 5 % or 2 ps) at eta 2.77 and 157.3 um |
| hdll/sky130_fd_sc_hdll__a22oi_1/ring/slew.out_phase.rise | held-out worst +88.21 % or +1272.64 ps (bound 5 % or 2 ps) at eta 15.4 and 141 um |
| hdll/sky130_fd_sc_hdll__a22oi_1/three/arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.070 times its bound at a node, and held-out worst -37.34 % or -441.29 ps (bound 5 % or 2 ps) at eta 2.77 and 157.3 um |
| hdll/sky130_fd_sc_hdll__a22oi_1/three/slew.out_phase.rise | held-out worst +59.82 % or +838.97 ps (bound 5 % or 2 ps) at eta 15.4 and 141 um |
| hdll/sky130_fd_sc_hdll__a22oi_1/two/arrival.out_phase.rise.receiver | uncertain: the fit's predictive standard deviation reaches 2.522 times its bound at a node, and held-out worst +62.17 % or +431.00 ps (bound 5 % or 2 ps) at eta 2.32 and 160.4 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/arrival.out_phase.fall.far | held-out worst +37.50 % or +116.12 ps (bound 5 % or 2 ps) at eta 15.4 and 1732 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 2.283 times its bound at a node, and held-out worst +56.54 % or +81.12 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 2.897 times its bound at a node, and held-out worst -10.18 % or -30.93 ps (bound 5 % or 2 ps) at eta 8.61 and 752.4 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 4.162 times its bound at a node, and held-out worst +29.71 % or +113.21 ps (bound 5 % or 2 ps) at eta 8.61 and 752.4 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/slew.quiet_start.fall | held-out worst -5.69 % or -3.82 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 1.595 times its bound at a node, and held-out worst -11.56 % or -36.69 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 3.638 times its bound at a node, and held-out worst -24.11 % or -48.21 ps (bound 5 % or 2 ps) at eta 7.95 and 191.4 um |
| hdll/sky130_fd_sc_hdll__buf_8/two/arrival.out_phase.rise.near | uncertain: the fit's predictive standard deviation reaches 2.912 times its bound at a node, and held-out worst -46.39 % or -202.99 ps (bound 5 % or 2 ps) at eta 2.45 and 1321 um |
| hdll/sky130_fd_sc_hdll__buf_8/two/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 1.511 times its bound at a node, and held-out worst -27.56 % or -287.78 ps (bound 5 % or 2 ps) at eta 2.45 and 1321 um |
| hdll/sky130_fd_sc_hdll__clkbuf_4/ring/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 1.046 times its bound at a node |
| hdll/sky130_fd_sc_hdll__clkbuf_4/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.155 times its bound at a node, and held-out worst +45.41 % or +307.10 ps (bound 5 % or 2 ps) at eta 4.54 and 879.7 um |
| hdll/sky130_fd_sc_hdll__clkbuf_4/three/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 2.353 times its bound at a node, and held-out worst -17.70 % or -82.15 ps (bound 5 % or 2 ps) at eta 8.61 and 594.8 um |
| hdll/sky130_fd_sc_hdll__clkbuf_4/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 4.599 times its bound at a node, and held-out worst +26.26 % or +74.93 ps (bound 5 % or 2 ps) at eta 14.2 and 262.4 um |
| hdll/sky130_fd_sc_hdll__inv_2/ring/arrival.out_phase.rise.far | held-out worst +5.55 % or +5.64 ps (bound 5 % or 2 ps) at eta 5.42 and 21.37 um |
| hdll/sky130_fd_sc_hdll__inv_2/ring/arrival.out_phase.rise.near | held-out worst +5.34 % or +5.41 ps (bound 5 % or 2 ps) at eta 5.42 and 21.37 um |
| hdll/sky130_fd_sc_hdll__inv_2/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.717 times its bound at a node, and held-out worst +34.15 % or +86.48 ps (bound 5 % or 2 ps) at eta 7.95 and 132.9 um |
| hdll/sky130_fd_sc_hdll__inv_2/three/arrival.out_phase.rise.far | held-out worst +6.64 % or +6.77 ps (bound 5 % or 2 ps) at eta 5.42 and 21.37 um |
| hdll/sky130_fd_sc_hdll__inv_2/three/arrival.out_phase.rise.near | held-out worst +7.23 % or +7.34 ps (bound 5 % or 2 ps) at eta 5.42 and 21.37 um |
| hdll/sky130_fd_sc_hdll__inv_2/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.308 times its bound at a node, and held-out worst +29.57 % or +71.49 ps (bound 5 % or 2 ps) at eta 7.95 and 132.9 um |
| hdll/sky130_fd_sc_hdll__mux2_1/ring/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 4.032 times its bound at a node, and held-out worst +73.95 % or +756.80 ps (bound 5 % or 2 ps) at eta 2.77 and 426.8 um |
| hdll/sky130_fd_sc_hdll__mux2_1/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 2.013 times its bound at a node, and held-out worst +96.53 % or +553.05 ps (bound 5 % or 2 ps) at eta 5.95 and 179.3 um |
| hdll/sky130_fd_sc_hdll__nand3_1/three/slew.out_phase.fall | uncertain: the fit's predictive standard deviation reaches 1.956 times its bound at a node, and held-out worst +70.86 % or +892.99 ps (bound 5 % or 2 ps) at eta 15.4 and 306.5 um |
| hdll/sky130_fd_sc_hdll__nand3_1/three/slew.out_phase.rise | uncertain: the fit's predictive standard deviation reaches 1.590 times its bound at a node, and held-out worst +5.59 % or +24.72 ps (bound 5 % or 2 ps) at eta 0.896 and 108 um |

## Parts of the arrivals

The driver part is the near-end arrival, the wire part the far end's less the near end's, and the receiver part the receiver output's less the far end's. The SDF writes these differences of the tables. Their worst errors at the same points, as shares of 5 % or 2 ps of the simulated part, are reported here and gate nothing.

| table | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hd two | hd three | hd ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring | hdll two | hdll three | hdll ring |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| part.in_phase.rise.driver | 0.04 | 0.03 | 0.04 | 0.04 | 0.04 | 0.05 | 0.03 | 0.10 | 0.07 | 0.05 | 0.04 | 0.07 | 0.03 | 0.01 | 0.03 | 0.04 | 0.06 | 0.04 | 0.02 | 0.02 | 0.02 | 0.03 | 0.08 | 0.06 | 0.05 | 0.04 | 0.05 | 0.04 | 0.04 | 0.04 | 0.05 | 0.02 | 0.02 | 0.11 | 0.05 | 0.05 |
| part.in_phase.rise.wire | 0.00 | 0.00 | 0.00 | 0.10 | 0.10 | 0.11 | 0.21 | 0.09 | 0.15 | 0.08 | 0.05 | 0.03 | 0.05 | 0.03 | 0.02 | 0.03 | 0.02 | 0.01 | 0.00 | 0.00 | 0.00 | 0.14 | 0.18 | 0.08 | 0.39 | 0.16 | 0.13 | 0.06 | 0.03 | 0.03 | 0.05 | 0.03 | 0.03 | 0.03 | 0.01 | 0.02 |
| part.in_phase.rise.receiver | 0.04 | 0.01 | 0.01 | 0.06 | 0.09 | 0.06 | 0.04 | 0.09 | 0.05 | 0.10 | 0.12 | 0.17 | 0.01 | 0.08 | 0.04 | 0.03 | 0.05 | 0.03 | 0.01 | 0.01 | 0.01 | 0.03 | 0.09 | 0.07 | 0.04 | 0.12 | 0.06 | 0.03 | 0.11 | 0.18 | 0.03 | 0.04 | 0.05 | 0.04 | 0.01 | 0.04 |
| part.in_phase.fall.driver | 0.03 | 0.02 | 0.04 | 0.03 | 0.10 | 0.05 | 0.03 | 0.23 | 0.10 | 0.11 | 0.15 | 0.24 | 0.03 | 0.05 | 0.08 | 0.05 | 0.09 | 0.05 | 0.01 | 0.02 | 0.01 | 0.02 | 0.06 | 0.04 | 0.05 | 0.04 | 0.05 | 0.21 | 0.09 | 0.33 | 0.07 | 0.06 | 0.06 | 0.07 | 0.03 | 0.06 |
| part.in_phase.fall.wire | 0.01 | 0.00 | 0.00 | 0.04 | 0.02 | 0.01 | 0.33 | 0.09 | 0.09 | 0.12 | 0.14 | 0.08 | 0.04 | 0.02 | 0.01 | 0.03 | 0.01 | 0.01 | 0.00 | 0.00 | 0.00 | 0.05 | 0.06 | 0.02 | 0.42 | 0.09 | 0.09 | 0.08 | 0.14 | 0.10 | 0.05 | 0.01 | 0.01 | 0.04 | 0.00 | 0.02 |
| part.in_phase.fall.receiver | 0.02 | 0.01 | 0.01 | 0.08 | 0.10 | 0.08 | 0.08 | 0.07 | 0.08 | 0.08 | 0.30 | 0.10 | 0.03 | 0.03 | 0.03 | 0.04 | 0.04 | 0.03 | 0.01 | 0.01 | 0.01 | 0.03 | 0.10 | 0.08 | 0.05 | 0.14 | 0.05 | 0.18 | 0.06 | 0.22 | 0.05 | 0.04 | 0.04 | 0.04 | 0.01 | 0.03 |
| part.quiet_start.rise.driver | 0.03 | 0.02 | 0.01 | 0.14 | 0.46 | 0.20 | 0.02 | 0.67 | 0.15 | 0.03 | 0.04 | 0.05 | 0.07 | 0.02 | 0.01 | 0.06 | 0.03 | 0.05 | 0.01 | 0.01 | 0.01 | 0.13 | 0.33 | 0.32 | 0.02 | 0.08 | 0.04 | 0.02 | 0.02 | 0.04 | 0.07 | 0.02 | 0.01 | 0.11 | 0.02 | 0.06 |
| part.quiet_start.rise.wire | 0.01 | 0.00 | 0.01 | 0.27 | 0.87 | 0.44 | 0.16 | 1.78 | 0.49 | 0.27 | 0.10 | 0.15 | 0.17 | 0.10 | 0.06 | 0.09 | 0.07 | 0.15 | 0.01 | 0.00 | 0.01 | 0.27 | 0.58 | 0.56 | 0.16 | 0.38 | 0.26 | 0.15 | 0.22 | 0.18 | 0.16 | 0.08 | 0.05 | 0.11 | 0.02 | 0.14 |
| part.quiet_start.rise.receiver | 0.09 | 0.02 | 0.02 | 0.04 | 0.24 | 0.50 | 0.02 | 0.55 | 0.25 | 0.14 | 0.06 | 0.12 | 0.16 | 0.25 | 0.03 | 0.05 | 0.03 | 0.10 | 0.10 | 0.04 | 0.04 | 0.04 | 0.47 | 0.15 | 0.03 | 0.10 | 0.15 | 0.04 | 0.07 | 0.10 | 0.13 | 0.12 | 0.08 | 0.19 | 0.01 | 0.15 |
| part.quiet_start.fall.driver | 0.04 | 0.02 | 0.03 | 0.03 | 0.09 | 0.16 | 0.03 | 0.16 | 0.14 | 0.06 | 0.09 | 0.13 | 0.04 | 0.04 | 0.05 | 0.06 | 0.03 | 0.05 | 0.02 | 0.02 | 0.01 | 0.04 | 0.04 | 0.09 | 0.07 | 0.05 | 0.06 | 0.12 | 0.13 | 0.14 | 0.06 | 0.08 | 0.04 | 0.07 | 0.02 | 0.07 |
| part.quiet_start.fall.wire | 0.01 | 0.01 | 0.01 | 0.14 | 1.36 | 0.39 | 0.16 | 0.37 | 0.25 | 0.15 | 0.06 | 0.15 | 0.08 | 0.03 | 0.04 | 0.08 | 0.05 | 0.08 | 0.01 | 0.01 | 0.02 | 0.28 | 2.10 | 0.23 | 0.21 | 0.40 | 0.41 | 0.12 | 0.08 | 0.10 | 0.09 | 0.03 | 0.05 | 0.08 | 0.01 | 0.07 |
| part.quiet_start.fall.receiver | 0.04 | 0.02 | 0.01 | 0.04 | 0.76 | 0.20 | 0.10 | 0.15 | 0.16 | 0.11 | 0.06 | 0.23 | 0.04 | 0.04 | 0.03 | 0.04 | 0.02 | 0.04 | 0.02 | 0.01 | 0.01 | 0.08 | 0.87 | 0.25 | 0.03 | 0.19 | 0.07 | 0.04 | 0.08 | 0.42 | 0.06 | 0.17 | 0.13 | 0.08 | 0.01 | 0.04 |
| part.quiet_end.rise.driver | 0.03 | 0.02 | 0.02 | 0.05 | 0.53 | 0.06 | 0.02 | 0.50 | 0.16 | 0.04 | 0.04 | 0.09 | 0.05 | 0.01 | 0.03 | 0.07 | 0.03 | 0.07 | 0.01 | 0.03 | 0.02 | 0.04 | 0.18 | 0.07 | 0.03 | 0.13 | 0.16 | 0.05 | 0.03 | 0.11 | 0.06 | 0.02 | 0.02 | 0.12 | 0.01 | 0.07 |
| part.quiet_end.rise.wire | 0.01 | 0.00 | 0.01 | 0.17 | 0.83 | 0.25 | 0.15 | 1.48 | 0.49 | 0.17 | 0.14 | 0.16 | 0.16 | 0.15 | 0.07 | 0.09 | 0.07 | 0.18 | 0.01 | 0.02 | 0.01 | 0.09 | 0.20 | 0.28 | 0.17 | 0.50 | 0.33 | 0.14 | 0.21 | 0.17 | 0.15 | 0.09 | 0.07 | 0.12 | 0.01 | 0.15 |
| part.quiet_end.rise.receiver | 0.05 | 0.01 | 0.01 | 0.05 | 0.31 | 0.32 | 0.04 | 0.36 | 0.19 | 0.07 | 0.05 | 0.13 | 0.11 | 0.05 | 0.04 | 0.06 | 0.03 | 0.16 | 0.02 | 0.05 | 0.01 | 0.04 | 0.28 | 0.13 | 0.03 | 0.10 | 0.16 | 0.05 | 0.08 | 0.20 | 0.10 | 0.05 | 0.06 | 0.12 | 0.01 | 0.19 |
| part.quiet_end.fall.driver | 0.02 | 0.01 | 0.02 | 0.03 | 0.06 | 0.24 | 0.03 | 0.39 | 0.22 | 0.05 | 0.08 | 0.16 | 0.04 | 0.07 | 0.06 | 0.07 | 0.03 | 0.07 | 0.02 | 0.01 | 0.01 | 0.03 | 0.08 | 0.14 | 0.03 | 0.08 | 0.15 | 0.09 | 0.09 | 0.24 | 0.02 | 0.02 | 0.04 | 0.07 | 0.01 | 0.07 |
| part.quiet_end.fall.wire | 0.01 | 0.00 | 0.02 | 0.16 | 0.22 | 0.42 | 0.13 | 0.99 | 0.88 | 0.16 | 0.19 | 0.19 | 0.14 | 0.23 | 0.13 | 0.09 | 0.05 | 0.14 | 0.01 | 0.01 | 0.01 | 0.30 | 0.22 | 0.46 | 0.12 | 0.73 | 0.47 | 0.13 | 0.30 | 0.12 | 0.14 | 0.17 | 0.15 | 0.09 | 0.01 | 0.13 |
| part.quiet_end.fall.receiver | 0.03 | 0.01 | 0.01 | 0.04 | 0.09 | 0.15 | 0.04 | 0.05 | 0.08 | 0.09 | 0.08 | 0.16 | 0.07 | 0.04 | 0.19 | 0.04 | 0.02 | 0.05 | 0.01 | 0.01 | 0.01 | 0.04 | 0.11 | 0.17 | 0.10 | 0.09 | 0.14 | 0.05 | 0.06 | 0.18 | 0.05 | 0.10 | 0.06 | 0.06 | 0.01 | 0.04 |
| part.out_phase.rise.driver | 0.18 | 0.31 | 0.14 | 12.88 | 0.66 | 17.26 | 0.50 | 0.33 | 0.27 | 0.97 | 1.03 | 0.72 | 0.39 | 0.99 | 0.45 | 0.09 | 0.16 | 0.10 | 0.39 | 0.23 | 0.29 | 9.28 | 2.31 | 11.31 | 0.33 | 0.57 | 0.51 | 0.83 | 1.45 | 1.07 | 0.54 | 0.58 | 0.67 | 0.10 | 0.12 | 0.12 |
| part.out_phase.rise.wire | 0.33 | 0.25 | 0.13 | 11.85 | 2.56 | 10.58 | 1.95 | 4.41 | 1.94 | 1.19 | 1.84 | 1.81 | 1.80 | 1.16 | 0.54 | 0.19 | 0.68 | 0.28 | 0.26 | 0.14 | 0.14 | 18.26 | 10.10 | 6.82 | 1.23 | 4.05 | 1.80 | 1.57 | 1.77 | 0.67 | 1.44 | 0.56 | 0.57 | 0.21 | 0.15 | 0.23 |
| part.out_phase.rise.receiver | 3.65 | 18.98 | 1.72 | 0.71 | 1.29 | 1.36 | 0.38 | 1.50 | 1.20 | 1.14 | 2.00 | 3.30 | 3.00 | 5.25 | 2.83 | 0.22 | 3.59 | 0.58 | 26.33 | 221.45 | 207.09 | 0.86 | 2.49 | 1.06 | 1.20 | 1.64 | 1.30 | 1.71 | 2.76 | 2.04 | 7.68 | 5.00 | 3.04 | 0.60 | 0.95 | 1.05 |
| part.out_phase.fall.driver | 0.06 | 0.01 | 0.03 | 0.13 | 0.12 | 0.11 | 0.03 | 0.10 | 0.13 | 0.08 | 0.07 | 0.23 | 0.04 | 0.05 | 0.13 | 0.10 | 0.48 | 0.10 | 0.02 | 0.02 | 0.02 | 0.20 | 0.11 | 0.18 | 0.12 | 0.07 | 0.06 | 0.19 | 0.18 | 0.25 | 0.07 | 0.05 | 0.08 | 0.10 | 0.14 | 0.08 |
| part.out_phase.fall.wire | 0.01 | 0.04 | 0.02 | 1.11 | 1.17 | 24.25 | 0.21 | 1.63 | 0.47 | 0.32 | 0.31 | 0.13 | 0.11 | 0.11 | 0.11 | 0.13 | 0.27 | 0.17 | 0.01 | 0.02 | 0.03 | 0.64 | 0.64 | 20.38 | 0.23 | 0.56 | 0.48 | 0.11 | 0.30 | 0.08 | 0.13 | 0.08 | 0.07 | 0.09 | 0.72 | 0.19 |
| part.out_phase.fall.receiver | 0.03 | 0.02 | 0.02 | 0.20 | 0.36 | 6.39 | 0.07 | 0.26 | 0.71 | 0.12 | 0.12 | 0.10 | 0.07 | 0.06 | 0.07 | 0.05 | 0.73 | 0.05 | 0.01 | 0.02 | 0.02 | 0.16 | 0.23 | 4.66 | 0.07 | 0.37 | 0.63 | 0.13 | 0.09 | 0.37 | 0.06 | 0.04 | 0.08 | 0.08 | 0.38 | 0.07 |

## Twin ordering

For every held-out point and output, whether hdll less hd from the tables has the sign that direct simulation gives. A simulated difference within a tenth of the bound counts as none, and then the tables must give none too.

| pair | topology | eta | length um | outputs whose sign matches |
|---|---|---|---|---|
| a22oi_1 | two | 1.35 | 20.75 | 34 of 34 |
| a22oi_1 | two | 0.656 | 23.36 | 33 of 34 |
| a22oi_1 | two | 1.95 | 29.21 | 34 of 34 |
| a22oi_1 | two | 0.404 | 33.01 | 34 of 34 |
| a22oi_1 | two | 0.778 | 34.83 | 34 of 34 |
| a22oi_1 | two | 1.02 | 40.7 | 34 of 34 |
| a22oi_1 | two | 0.531 | 49.2 | 34 of 34 |
| a22oi_1 | two | 1.68 | 57.3 | 34 of 34 |
| a22oi_1 | two | 0.48 | 66.84 | 34 of 34 |
| a22oi_1 | two | 2.34 | 72.13 | 33 of 34 |
| a22oi_1 | two | 0.703 | 80.85 | 33 of 34 |
| a22oi_1 | two | 1.42 | 87.68 | 34 of 34 |
| a22oi_1 | two | 1.76 | 108.4 | 34 of 34 |
| a22oi_1 | two | 0.565 | 130 | 34 of 34 |
| a22oi_1 | two | 1.22 | 131.8 | 33 of 34 |
| a22oi_1 | two | 2.45 | 141 | 34 of 34 |
| a22oi_1 | two | 2.41 | 150.4 | 34 of 34 |
| a22oi_1 | two | 2.45 | 155.3 | 34 of 34 |
| a22oi_1 | two | 0.916 | 157.3 | 33 of 34 |
| a22oi_1 | two | 2.32 | 160.4 | 34 of 34 |
| a22oi_1 | two | 2.45 | 167.4 | 34 of 34 |
| a22oi_1 | three | 5.42 | 20.75 | 34 of 34 |
| a22oi_1 | three | 1.55 | 23.36 | 34 of 34 |
| a22oi_1 | three | 10.3 | 29.21 | 33 of 34 |
| a22oi_1 | three | 0.665 | 33.01 | 34 of 34 |
| a22oi_1 | three | 2.08 | 34.83 | 34 of 34 |
| a22oi_1 | three | 3.33 | 40.7 | 34 of 34 |
| a22oi_1 | three | 1.07 | 49.2 | 34 of 34 |
| a22oi_1 | three | 7.95 | 57.3 | 33 of 34 |
| a22oi_1 | three | 0.896 | 66.84 | 34 of 34 |
| a22oi_1 | three | 14.2 | 72.13 | 34 of 34 |
| a22oi_1 | three | 1.74 | 80.85 | 34 of 34 |
| a22oi_1 | three | 5.95 | 87.68 | 34 of 34 |
| a22oi_1 | three | 8.61 | 108.4 | 34 of 34 |
| a22oi_1 | three | 1.19 | 130 | 34 of 34 |
| a22oi_1 | three | 4.54 | 131.8 | 33 of 34 |
| a22oi_1 | three | 15.4 | 141 | 34 of 34 |
| a22oi_1 | three | 14.9 | 150.4 | 34 of 34 |
| a22oi_1 | three | 15.4 | 155.3 | 34 of 34 |
| a22oi_1 | three | 2.77 | 157.3 | 33 of 34 |
| a22oi_1 | three | 14 | 160.4 | 34 of 34 |
| a22oi_1 | three | 15.4 | 167.4 | 34 of 34 |
| a22oi_1 | ring | 5.42 | 20.75 | 34 of 34 |
| a22oi_1 | ring | 1.55 | 23.36 | 34 of 34 |
| a22oi_1 | ring | 10.3 | 29.21 | 33 of 34 |
| a22oi_1 | ring | 0.665 | 33.01 | 34 of 34 |
| a22oi_1 | ring | 2.08 | 34.83 | 34 of 34 |
| a22oi_1 | ring | 3.33 | 40.7 | 34 of 34 |
| a22oi_1 | ring | 1.07 | 49.2 | 34 of 34 |
| a22oi_1 | ring | 7.95 | 57.3 | 34 of 34 |
| a22oi_1 | ring | 0.896 | 66.84 | 33 of 34 |
| a22oi_1 | ring | 14.2 | 72.13 | 34 of 34 |
| a22oi_1 | ring | 1.74 | 80.85 | 33 of 34 |
| a22oi_1 | ring | 5.95 | 87.68 | 33 of 34 |
| a22oi_1 | ring | 8.61 | 108.4 | 34 of 34 |
| a22oi_1 | ring | 1.19 | 130 | 34 of 34 |
| a22oi_1 | ring | 4.54 | 131.8 | 33 of 34 |
| a22oi_1 | ring | 15.4 | 141 | 34 of 34 |
| a22oi_1 | ring | 14.9 | 150.4 | 34 of 34 |
| a22oi_1 | ring | 15.4 | 155.3 | 34 of 34 |
| a22oi_1 | ring | 2.77 | 157.3 | 33 of 34 |
| a22oi_1 | ring | 14 | 160.4 | 33 of 34 |
| a22oi_1 | ring | 15.4 | 167.4 | 34 of 34 |
| buf_8 | two | 1.35 | 21.65 | 32 of 34 |
| buf_8 | two | 0.656 | 27.92 | 32 of 34 |
| buf_8 | two | 1.95 | 45.07 | 33 of 34 |
| buf_8 | two | 0.404 | 58.61 | 30 of 34 |
| buf_8 | two | 0.778 | 65.77 | 30 of 34 |
| buf_8 | two | 1.02 | 91.88 | 31 of 34 |
| buf_8 | two | 0.531 | 138 | 32 of 34 |
| buf_8 | two | 1.68 | 191.4 | 34 of 34 |
| buf_8 | two | 0.48 | 266.4 | 34 of 34 |
| buf_8 | two | 2.34 | 313.7 | 32 of 34 |
| buf_8 | two | 0.703 | 400.7 | 34 of 34 |
| buf_8 | two | 1.42 | 476.9 | 34 of 34 |
| buf_8 | two | 1.76 | 752.4 | 34 of 34 |
| buf_8 | two | 0.565 | 1110 | 33 of 34 |
| buf_8 | two | 1.22 | 1143 | 34 of 34 |
| buf_8 | two | 2.45 | 1321 | 32 of 34 |
| buf_8 | two | 2.41 | 1517 | 32 of 34 |
| buf_8 | two | 2.45 | 1626 | 33 of 34 |
| buf_8 | two | 0.916 | 1671 | 34 of 34 |
| buf_8 | two | 2.45 | 1732 | 33 of 34 |
| buf_8 | two | 2.32 | 1742 | 33 of 34 |
| buf_8 | two | 2.45 | 1910 | 33 of 34 |
| buf_8 | three | 5.42 | 21.65 | 33 of 34 |
| buf_8 | three | 1.55 | 27.92 | 32 of 34 |
| buf_8 | three | 10.3 | 45.07 | 32 of 34 |
| buf_8 | three | 0.665 | 58.61 | 32 of 34 |
| buf_8 | three | 2.08 | 65.77 | 30 of 34 |
| buf_8 | three | 3.33 | 91.88 | 32 of 34 |
| buf_8 | three | 1.07 | 138 | 32 of 34 |
| buf_8 | three | 7.95 | 191.4 | 33 of 34 |
| buf_8 | three | 0.896 | 266.4 | 32 of 34 |
| buf_8 | three | 14.2 | 313.7 | 34 of 34 |
| buf_8 | three | 1.74 | 400.7 | 33 of 34 |
| buf_8 | three | 5.95 | 476.9 | 34 of 34 |
| buf_8 | three | 8.61 | 752.4 | 32 of 34 |
| buf_8 | three | 1.19 | 1110 | 33 of 34 |
| buf_8 | three | 4.54 | 1143 | 32 of 34 |
| buf_8 | three | 15.4 | 1321 | 33 of 34 |
| buf_8 | three | 14.9 | 1517 | 33 of 34 |
| buf_8 | three | 15.4 | 1626 | 32 of 34 |
| buf_8 | three | 2.77 | 1671 | 32 of 34 |
| buf_8 | three | 14 | 1742 | 32 of 34 |
| buf_8 | three | 15.4 | 1910 | 34 of 34 |
| buf_8 | ring | 5.42 | 21.65 | 33 of 34 |
| buf_8 | ring | 1.55 | 27.92 | 31 of 34 |
| buf_8 | ring | 10.3 | 45.07 | 32 of 34 |
| buf_8 | ring | 0.665 | 58.61 | 33 of 34 |
| buf_8 | ring | 10.4 | 65.45 | 32 of 34 |
| buf_8 | ring | 2.08 | 65.77 | 31 of 34 |
| buf_8 | ring | 3.33 | 91.88 | 31 of 34 |
| buf_8 | ring | 1.07 | 138 | 31 of 34 |
| buf_8 | ring | 7.95 | 191.4 | 34 of 34 |
| buf_8 | ring | 0.896 | 266.4 | 30 of 34 |
| buf_8 | ring | 14.2 | 313.7 | 33 of 34 |
| buf_8 | ring | 1.74 | 400.7 | 32 of 34 |
| buf_8 | ring | 5.95 | 476.9 | 34 of 34 |
| buf_8 | ring | 8.61 | 752.4 | 34 of 34 |
| buf_8 | ring | 1.19 | 1110 | 33 of 34 |
| buf_8 | ring | 4.54 | 1143 | 34 of 34 |
| buf_8 | ring | 15.4 | 1321 | 32 of 34 |
| buf_8 | ring | 14.9 | 1517 | 34 of 34 |
| buf_8 | ring | 15.4 | 1626 | 34 of 34 |
| buf_8 | ring | 2.77 | 1671 | 33 of 34 |
| buf_8 | ring | 15.4 | 1732 | 34 of 34 |
| buf_8 | ring | 14 | 1742 | 34 of 34 |
| buf_8 | ring | 14.6 | 1861 | 34 of 34 |
| buf_8 | ring | 15.4 | 1861 | 34 of 34 |
| buf_8 | ring | 15.4 | 1910 | 34 of 34 |
| buf_8 | ring | 15 | 1929 | 34 of 34 |
| buf_8 | ring | 14.6 | 2000 | 34 of 34 |
| clkbuf_4 | two | 1.35 | 21.54 | 33 of 34 |
| clkbuf_4 | two | 0.656 | 27.32 | 32 of 34 |
| clkbuf_4 | two | 1.95 | 42.76 | 33 of 34 |
| clkbuf_4 | two | 0.404 | 54.67 | 32 of 34 |
| clkbuf_4 | two | 0.778 | 60.88 | 33 of 34 |
| clkbuf_4 | two | 1.02 | 83.24 | 33 of 34 |
| clkbuf_4 | two | 0.531 | 121.8 | 34 of 34 |
| clkbuf_4 | two | 1.68 | 165.3 | 34 of 34 |
| clkbuf_4 | two | 0.48 | 225.2 | 33 of 34 |
| clkbuf_4 | two | 2.34 | 262.4 | 34 of 34 |
| clkbuf_4 | two | 0.703 | 330 | 34 of 34 |
| clkbuf_4 | two | 1.42 | 388.3 | 34 of 34 |
| clkbuf_4 | two | 1.76 | 594.8 | 34 of 34 |
| clkbuf_4 | two | 0.565 | 855.9 | 34 of 34 |
| clkbuf_4 | two | 1.22 | 879.7 | 34 of 34 |
| clkbuf_4 | two | 2.45 | 1000 | 34 of 34 |
| clkbuf_4 | two | 2.45 | 1007 | 34 of 34 |
| clkbuf_4 | two | 2.45 | 1134 | 33 of 34 |
| clkbuf_4 | two | 2.41 | 1146 | 33 of 34 |
| clkbuf_4 | two | 2.45 | 1223 | 34 of 34 |
| clkbuf_4 | two | 0.916 | 1255 | 34 of 34 |
| clkbuf_4 | two | 2.32 | 1304 | 34 of 34 |
| clkbuf_4 | two | 2.45 | 1422 | 34 of 34 |
| clkbuf_4 | three | 5.42 | 21.54 | 33 of 34 |
| clkbuf_4 | three | 1.55 | 27.32 | 33 of 34 |
| clkbuf_4 | three | 10.3 | 42.76 | 34 of 34 |
| clkbuf_4 | three | 0.665 | 54.67 | 33 of 34 |
| clkbuf_4 | three | 2.08 | 60.88 | 34 of 34 |
| clkbuf_4 | three | 3.33 | 83.24 | 34 of 34 |
| clkbuf_4 | three | 1.07 | 121.8 | 33 of 34 |
| clkbuf_4 | three | 7.95 | 165.3 | 34 of 34 |
| clkbuf_4 | three | 0.896 | 225.2 | 34 of 34 |
| clkbuf_4 | three | 14.2 | 262.4 | 34 of 34 |
| clkbuf_4 | three | 1.74 | 330 | 34 of 34 |
| clkbuf_4 | three | 5.95 | 388.3 | 34 of 34 |
| clkbuf_4 | three | 8.61 | 594.8 | 33 of 34 |
| clkbuf_4 | three | 1.19 | 855.9 | 33 of 34 |
| clkbuf_4 | three | 4.54 | 879.7 | 33 of 34 |
| clkbuf_4 | three | 15.4 | 1007 | 32 of 34 |
| clkbuf_4 | three | 14.9 | 1146 | 32 of 34 |
| clkbuf_4 | three | 15.4 | 1223 | 31 of 34 |
| clkbuf_4 | three | 2.77 | 1255 | 33 of 34 |
| clkbuf_4 | three | 14 | 1304 | 33 of 34 |
| clkbuf_4 | three | 15.4 | 1422 | 34 of 34 |
| clkbuf_4 | ring | 5.42 | 21.54 | 34 of 34 |
| clkbuf_4 | ring | 1.55 | 27.32 | 34 of 34 |
| clkbuf_4 | ring | 10.3 | 42.76 | 34 of 34 |
| clkbuf_4 | ring | 0.665 | 54.67 | 34 of 34 |
| clkbuf_4 | ring | 2.08 | 60.88 | 34 of 34 |
| clkbuf_4 | ring | 3.33 | 83.24 | 34 of 34 |
| clkbuf_4 | ring | 1.07 | 121.8 | 33 of 34 |
| clkbuf_4 | ring | 7.95 | 165.3 | 34 of 34 |
| clkbuf_4 | ring | 0.896 | 225.2 | 33 of 34 |
| clkbuf_4 | ring | 14.2 | 262.4 | 33 of 34 |
| clkbuf_4 | ring | 14.6 | 277.7 | 33 of 34 |
| clkbuf_4 | ring | 15 | 277.7 | 33 of 34 |
| clkbuf_4 | ring | 15.4 | 277.7 | 33 of 34 |
| clkbuf_4 | ring | 13.5 | 310 | 32 of 34 |
| clkbuf_4 | ring | 14.6 | 310 | 32 of 34 |
| clkbuf_4 | ring | 1.74 | 330 | 34 of 34 |
| clkbuf_4 | ring | 5.95 | 388.3 | 34 of 34 |
| clkbuf_4 | ring | 8.61 | 594.8 | 34 of 34 |
| clkbuf_4 | ring | 1.19 | 855.9 | 34 of 34 |
| clkbuf_4 | ring | 4.54 | 879.7 | 33 of 34 |
| clkbuf_4 | ring | 15.4 | 1007 | 34 of 34 |
| clkbuf_4 | ring | 14.9 | 1146 | 33 of 34 |
| clkbuf_4 | ring | 15.4 | 1223 | 34 of 34 |
| clkbuf_4 | ring | 2.77 | 1255 | 34 of 34 |
| clkbuf_4 | ring | 14 | 1304 | 34 of 34 |
| clkbuf_4 | ring | 15.4 | 1422 | 34 of 34 |
| inv_2 | two | 1.35 | 21.37 | 30 of 34 |
| inv_2 | two | 0.656 | 26.45 | 31 of 34 |
| inv_2 | two | 1.95 | 39.53 | 33 of 34 |
| inv_2 | two | 0.404 | 49.26 | 34 of 34 |
| inv_2 | two | 0.778 | 54.26 | 32 of 34 |
| inv_2 | two | 1.02 | 71.81 | 34 of 34 |
| inv_2 | two | 0.531 | 101 | 33 of 34 |
| inv_2 | two | 1.68 | 132.9 | 34 of 34 |
| inv_2 | two | 0.48 | 175.3 | 34 of 34 |
| inv_2 | two | 2.34 | 201 | 32 of 34 |
| inv_2 | two | 0.703 | 246.8 | 33 of 34 |
| inv_2 | two | 1.42 | 285.6 | 34 of 34 |
| inv_2 | two | 1.76 | 418.6 | 34 of 34 |
| inv_2 | two | 0.565 | 580.1 | 34 of 34 |
| inv_2 | two | 1.22 | 594.5 | 34 of 34 |
| inv_2 | two | 2.45 | 671.2 | 33 of 34 |
| inv_2 | two | 2.41 | 753.6 | 33 of 34 |
| inv_2 | two | 2.45 | 798.6 | 33 of 34 |
| inv_2 | two | 0.916 | 817.3 | 34 of 34 |
| inv_2 | two | 2.32 | 846.2 | 34 of 34 |
| inv_2 | two | 2.45 | 914.1 | 34 of 34 |
| inv_2 | three | 5.42 | 21.37 | 32 of 34 |
| inv_2 | three | 1.55 | 26.45 | 32 of 34 |
| inv_2 | three | 10.3 | 39.53 | 33 of 34 |
| inv_2 | three | 0.665 | 49.26 | 32 of 34 |
| inv_2 | three | 2.08 | 54.26 | 33 of 34 |
| inv_2 | three | 3.33 | 71.81 | 32 of 34 |
| inv_2 | three | 1.07 | 101 | 33 of 34 |
| inv_2 | three | 7.95 | 132.9 | 33 of 34 |
| inv_2 | three | 0.896 | 175.3 | 34 of 34 |
| inv_2 | three | 14.2 | 201 | 34 of 34 |
| inv_2 | three | 1.74 | 246.8 | 34 of 34 |
| inv_2 | three | 5.95 | 285.6 | 34 of 34 |
| inv_2 | three | 8.61 | 418.6 | 34 of 34 |
| inv_2 | three | 1.19 | 580.1 | 34 of 34 |
| inv_2 | three | 4.54 | 594.5 | 34 of 34 |
| inv_2 | three | 15.4 | 671.2 | 34 of 34 |
| inv_2 | three | 14.9 | 753.6 | 34 of 34 |
| inv_2 | three | 15.4 | 798.6 | 34 of 34 |
| inv_2 | three | 2.77 | 817.3 | 34 of 34 |
| inv_2 | three | 14 | 846.2 | 34 of 34 |
| inv_2 | three | 15.4 | 914.1 | 34 of 34 |
| inv_2 | ring | 5.42 | 21.37 | 31 of 34 |
| inv_2 | ring | 1.55 | 26.45 | 30 of 34 |
| inv_2 | ring | 10.3 | 39.53 | 34 of 34 |
| inv_2 | ring | 0.665 | 49.26 | 31 of 34 |
| inv_2 | ring | 2.08 | 54.26 | 33 of 34 |
| inv_2 | ring | 3.33 | 71.81 | 31 of 34 |
| inv_2 | ring | 1.07 | 101 | 33 of 34 |
| inv_2 | ring | 7.95 | 132.9 | 33 of 34 |
| inv_2 | ring | 0.896 | 175.3 | 32 of 34 |
| inv_2 | ring | 14.2 | 201 | 34 of 34 |
| inv_2 | ring | 1.74 | 246.8 | 32 of 34 |
| inv_2 | ring | 5.95 | 285.6 | 34 of 34 |
| inv_2 | ring | 8.61 | 418.6 | 34 of 34 |
| inv_2 | ring | 1.19 | 580.1 | 34 of 34 |
| inv_2 | ring | 4.54 | 594.5 | 34 of 34 |
| inv_2 | ring | 15.4 | 671.2 | 34 of 34 |
| inv_2 | ring | 14.9 | 753.6 | 34 of 34 |
| inv_2 | ring | 15.4 | 798.6 | 34 of 34 |
| inv_2 | ring | 2.77 | 817.3 | 34 of 34 |
| inv_2 | ring | 14 | 846.2 | 34 of 34 |
| inv_2 | ring | 15.4 | 914.1 | 34 of 34 |
| mux2_1 | two | 1.35 | 21.13 | 34 of 34 |
| mux2_1 | two | 0.656 | 25.19 | 33 of 34 |
| mux2_1 | two | 1.95 | 35.08 | 34 of 34 |
| mux2_1 | two | 0.404 | 42.07 | 34 of 34 |
| mux2_1 | two | 0.778 | 45.56 | 34 of 34 |
| mux2_1 | two | 1.02 | 57.41 | 34 of 34 |
| mux2_1 | two | 0.531 | 76.06 | 34 of 34 |
| mux2_1 | two | 1.68 | 95.37 | 34 of 34 |
| mux2_1 | two | 0.48 | 119.9 | 34 of 34 |
| mux2_1 | two | 2.34 | 134.2 | 34 of 34 |
| mux2_1 | two | 0.703 | 159 | 34 of 34 |
| mux2_1 | two | 1.42 | 179.3 | 34 of 34 |
| mux2_1 | two | 1.76 | 245.8 | 34 of 34 |
| mux2_1 | two | 0.565 | 321.7 | 34 of 34 |
| mux2_1 | two | 1.22 | 328.3 | 34 of 34 |
| mux2_1 | two | 2.45 | 362.8 | 34 of 34 |
| mux2_1 | two | 2.41 | 399.2 | 34 of 34 |
| mux2_1 | two | 2.45 | 418.7 | 34 of 34 |
| mux2_1 | two | 0.916 | 426.8 | 34 of 34 |
| mux2_1 | two | 2.32 | 439.2 | 34 of 34 |
| mux2_1 | two | 2.45 | 468.1 | 34 of 34 |
| mux2_1 | three | 5.42 | 21.13 | 34 of 34 |
| mux2_1 | three | 1.55 | 25.19 | 32 of 34 |
| mux2_1 | three | 10.3 | 35.08 | 34 of 34 |
| mux2_1 | three | 0.665 | 42.07 | 33 of 34 |
| mux2_1 | three | 2.08 | 45.56 | 34 of 34 |
| mux2_1 | three | 3.33 | 57.41 | 34 of 34 |
| mux2_1 | three | 1.07 | 76.06 | 34 of 34 |
| mux2_1 | three | 7.95 | 95.37 | 34 of 34 |
| mux2_1 | three | 0.896 | 119.9 | 34 of 34 |
| mux2_1 | three | 14.2 | 134.2 | 34 of 34 |
| mux2_1 | three | 1.74 | 159 | 34 of 34 |
| mux2_1 | three | 5.95 | 179.3 | 34 of 34 |
| mux2_1 | three | 8.61 | 245.8 | 34 of 34 |
| mux2_1 | three | 1.19 | 321.7 | 33 of 34 |
| mux2_1 | three | 4.54 | 328.3 | 33 of 34 |
| mux2_1 | three | 15.4 | 362.8 | 34 of 34 |
| mux2_1 | three | 14.9 | 399.2 | 34 of 34 |
| mux2_1 | three | 15.4 | 418.7 | 34 of 34 |
| mux2_1 | three | 2.77 | 426.8 | 34 of 34 |
| mux2_1 | three | 14 | 439.2 | 34 of 34 |
| mux2_1 | three | 15.4 | 468.1 | 34 of 34 |
| mux2_1 | ring | 5.42 | 21.13 | 34 of 34 |
| mux2_1 | ring | 1.55 | 25.19 | 33 of 34 |
| mux2_1 | ring | 10.3 | 35.08 | 34 of 34 |
| mux2_1 | ring | 0.665 | 42.07 | 33 of 34 |
| mux2_1 | ring | 2.08 | 45.56 | 34 of 34 |
| mux2_1 | ring | 3.33 | 57.41 | 34 of 34 |
| mux2_1 | ring | 1.07 | 76.06 | 33 of 34 |
| mux2_1 | ring | 7.95 | 95.37 | 34 of 34 |
| mux2_1 | ring | 0.896 | 119.9 | 34 of 34 |
| mux2_1 | ring | 14.2 | 134.2 | 34 of 34 |
| mux2_1 | ring | 1.74 | 159 | 34 of 34 |
| mux2_1 | ring | 5.95 | 179.3 | 34 of 34 |
| mux2_1 | ring | 8.61 | 245.8 | 34 of 34 |
| mux2_1 | ring | 1.19 | 321.7 | 33 of 34 |
| mux2_1 | ring | 4.54 | 328.3 | 34 of 34 |
| mux2_1 | ring | 15.4 | 362.8 | 34 of 34 |
| mux2_1 | ring | 14.9 | 399.2 | 34 of 34 |
| mux2_1 | ring | 15.4 | 418.7 | 34 of 34 |
| mux2_1 | ring | 2.77 | 426.8 | 34 of 34 |
| mux2_1 | ring | 14 | 439.2 | 34 of 34 |
| mux2_1 | ring | 15.4 | 468.1 | 34 of 34 |
| nand3_1 | two | 1.35 | 21.06 | 33 of 34 |
| nand3_1 | two | 0.656 | 24.85 | 34 of 34 |
| nand3_1 | two | 1.95 | 33.95 | 34 of 34 |
| nand3_1 | two | 0.404 | 40.29 | 33 of 34 |
| nand3_1 | two | 0.778 | 43.43 | 34 of 34 |
| nand3_1 | two | 1.02 | 53.99 | 34 of 34 |
| nand3_1 | two | 0.531 | 70.38 | 34 of 34 |
| nand3_1 | two | 1.68 | 87.08 | 34 of 34 |
| nand3_1 | two | 0.48 | 108 | 34 of 34 |
| nand3_1 | two | 2.34 | 120.1 | 34 of 34 |
| nand3_1 | two | 0.703 | 140.9 | 34 of 34 |
| nand3_1 | two | 1.42 | 157.8 | 34 of 34 |
| nand3_1 | two | 1.76 | 212.4 | 34 of 34 |
| nand3_1 | two | 0.565 | 273.7 | 34 of 34 |
| nand3_1 | two | 1.22 | 279 | 34 of 34 |
| nand3_1 | two | 2.45 | 306.5 | 34 of 34 |
| nand3_1 | two | 2.41 | 335.4 | 34 of 34 |
| nand3_1 | two | 2.45 | 350.8 | 34 of 34 |
| nand3_1 | two | 0.916 | 357.2 | 34 of 34 |
| nand3_1 | two | 2.32 | 367 | 34 of 34 |
| nand3_1 | two | 2.45 | 389.7 | 34 of 34 |
| nand3_1 | three | 5.42 | 21.06 | 34 of 34 |
| nand3_1 | three | 1.55 | 24.85 | 33 of 34 |
| nand3_1 | three | 10.3 | 33.95 | 34 of 34 |
| nand3_1 | three | 0.665 | 40.29 | 34 of 34 |
| nand3_1 | three | 2.08 | 43.43 | 32 of 34 |
| nand3_1 | three | 3.33 | 53.99 | 32 of 34 |
| nand3_1 | three | 1.07 | 70.38 | 34 of 34 |
| nand3_1 | three | 7.95 | 87.08 | 34 of 34 |
| nand3_1 | three | 0.896 | 108 | 34 of 34 |
| nand3_1 | three | 14.2 | 120.1 | 34 of 34 |
| nand3_1 | three | 1.74 | 140.9 | 34 of 34 |
| nand3_1 | three | 5.95 | 157.8 | 34 of 34 |
| nand3_1 | three | 8.61 | 212.4 | 34 of 34 |
| nand3_1 | three | 1.19 | 273.7 | 34 of 34 |
| nand3_1 | three | 4.54 | 279 | 34 of 34 |
| nand3_1 | three | 15.4 | 306.5 | 34 of 34 |
| nand3_1 | three | 14.9 | 335.4 | 33 of 34 |
| nand3_1 | three | 15.4 | 350.8 | 32 of 34 |
| nand3_1 | three | 2.77 | 357.2 | 34 of 34 |
| nand3_1 | three | 14 | 367 | 34 of 34 |
| nand3_1 | three | 15.4 | 389.7 | 34 of 34 |
| nand3_1 | ring | 5.42 | 21.06 | 34 of 34 |
| nand3_1 | ring | 1.55 | 24.85 | 34 of 34 |
| nand3_1 | ring | 10.3 | 33.95 | 34 of 34 |
| nand3_1 | ring | 0.665 | 40.29 | 34 of 34 |
| nand3_1 | ring | 2.08 | 43.43 | 34 of 34 |
| nand3_1 | ring | 3.33 | 53.99 | 34 of 34 |
| nand3_1 | ring | 1.07 | 70.38 | 34 of 34 |
| nand3_1 | ring | 7.95 | 87.08 | 34 of 34 |
| nand3_1 | ring | 0.896 | 108 | 34 of 34 |
| nand3_1 | ring | 14.2 | 120.1 | 34 of 34 |
| nand3_1 | ring | 1.74 | 140.9 | 34 of 34 |
| nand3_1 | ring | 5.95 | 157.8 | 34 of 34 |
| nand3_1 | ring | 8.61 | 212.4 | 34 of 34 |
| nand3_1 | ring | 1.19 | 273.7 | 34 of 34 |
| nand3_1 | ring | 4.54 | 279 | 34 of 34 |
| nand3_1 | ring | 15.4 | 306.5 | 34 of 34 |
| nand3_1 | ring | 14.9 | 335.4 | 33 of 34 |
| nand3_1 | ring | 15.4 | 350.8 | 34 of 34 |
| nand3_1 | ring | 2.77 | 357.2 | 34 of 34 |
| nand3_1 | ring | 14 | 367 | 34 of 34 |
| nand3_1 | ring | 15.4 | 389.7 | 34 of 34 |

The sign matches in 13113 of 13328 comparisons.
