# Unseen-point check of the tables

Written by `python -m quietline` (quietline/verify.py) in the run `python -m quietline sample` at b4e315a on 2026-12-20.

Each twin pair and topology is checked at 8 held-out points from a scrambled Sobol sequence of its own (seed 34), the same points for both twins, on the pair's shared axes. Each point is simulated directly with N = 40 ladders on the extracted cell netlists through the production deck template, and set against the value read from the fit's tables. The bound is 5 % or 2 ps, whichever is larger, on delays and slews, and 20 mV on glitch peaks, and the worst point of each table counts. A table that misses is left out of `build/tables` and stands on `signoff/pending` by name with its error.

The check took 155 s of wall time.

## Error histograms

Errors as shares of the bound, over every output, edge, topology and held-out point of a mode. `build/verify/histograms.png` draws the same counts.

| pair | kit | mode | under 0.25 | 0.25 to 0.5 | 0.5 to 1 | 1 to 2 | 2 and over |
|---|---|---|---|---|---|---|---|
| buf_8 | hdll | in phase | 188 | 4 | 0 | 0 | 0 |
| buf_8 | hdll | quiet start | 161 | 20 | 9 | 2 | 0 |
| buf_8 | hdll | quiet end | 169 | 14 | 8 | 1 | 0 |
| buf_8 | hdll | out phase | 137 | 18 | 17 | 13 | 7 |
| buf_8 | hdll | glitch | 46 | 1 | 1 | 0 | 0 |
| buf_8 | hd | in phase | 186 | 5 | 1 | 0 | 0 |
| buf_8 | hd | quiet start | 149 | 22 | 17 | 3 | 1 |
| buf_8 | hd | quiet end | 156 | 19 | 14 | 3 | 0 |
| buf_8 | hd | out phase | 137 | 21 | 16 | 12 | 6 |
| buf_8 | hd | glitch | 43 | 3 | 2 | 0 | 0 |

## Worst point of every table

The worst error of each table as a share of its bound, by output, kit and topology; an entry over 1 misses.

| output | hd two | hd three | hd ring | hdll two | hdll three | hdll ring |
|---|---|---|---|---|---|---|
| delay.in_phase.rise.driver | 0.03 | 0.07 | 0.03 | 0.01 | 0.08 | 0.12 |
| delay.in_phase.rise.wire | 0.26 | 0.23 | 0.29 | 0.12 | 0.23 | 0.34 |
| delay.in_phase.rise.receiver | 0.01 | 0.05 | 0.05 | 0.04 | 0.06 | 0.05 |
| delay.in_phase.fall.driver | 0.03 | 0.05 | 0.03 | 0.02 | 0.06 | 0.11 |
| delay.in_phase.fall.wire | 0.33 | 0.07 | 0.07 | 0.23 | 0.10 | 0.43 |
| delay.in_phase.fall.receiver | 0.03 | 0.14 | 0.11 | 0.04 | 0.15 | 0.03 |
| delay.quiet_start.rise.driver | 0.09 | 0.25 | 0.19 | 0.09 | 0.20 | 0.17 |
| delay.quiet_start.rise.wire | 0.49 | 0.93 | 2.27 | 0.36 | 0.79 | 0.36 |
| delay.quiet_start.rise.receiver | 0.18 | 0.62 | 0.81 | 0.19 | 0.54 | 0.28 |
| delay.quiet_start.fall.driver | 0.06 | 0.09 | 0.09 | 0.03 | 0.09 | 0.05 |
| delay.quiet_start.fall.wire | 0.09 | 0.58 | 0.67 | 0.54 | 0.50 | 0.38 |
| delay.quiet_start.fall.receiver | 0.13 | 0.74 | 0.18 | 0.10 | 0.29 | 0.47 |
| delay.quiet_end.rise.driver | 0.10 | 0.26 | 0.12 | 0.10 | 0.25 | 0.14 |
| delay.quiet_end.rise.wire | 0.37 | 0.95 | 1.77 | 0.27 | 0.82 | 0.37 |
| delay.quiet_end.rise.receiver | 0.18 | 0.73 | 0.71 | 0.19 | 0.61 | 0.23 |
| delay.quiet_end.fall.driver | 0.07 | 0.11 | 0.14 | 0.04 | 0.11 | 0.04 |
| delay.quiet_end.fall.wire | 0.11 | 0.93 | 0.54 | 0.16 | 0.90 | 0.18 |
| delay.quiet_end.fall.receiver | 0.12 | 0.28 | 0.25 | 0.09 | 0.27 | 0.15 |
| delay.out_phase.rise.driver | 0.32 | 0.24 | 0.24 | 0.49 | 0.22 | 0.59 |
| delay.out_phase.rise.wire | 0.94 | 2.04 | 1.72 | 1.19 | 1.95 | 1.82 |
| delay.out_phase.rise.receiver | 0.41 | 0.61 | 0.53 | 0.21 | 0.55 | 0.83 |
| delay.out_phase.fall.driver | 0.09 | 0.19 | 0.12 | 0.04 | 0.15 | 0.09 |
| delay.out_phase.fall.wire | 0.31 | 1.66 | 4.45 | 0.49 | 1.53 | 2.95 |
| delay.out_phase.fall.receiver | 0.18 | 0.79 | 0.65 | 0.24 | 0.77 | 0.34 |
| slew.in_phase.rise | 0.07 | 0.12 | 0.21 | 0.04 | 0.23 | 0.37 |
| slew.in_phase.fall | 0.13 | 0.39 | 0.51 | 0.11 | 0.11 | 0.23 |
| slew.quiet_start.rise | 0.24 | 0.30 | 0.45 | 0.24 | 0.33 | 0.91 |
| slew.quiet_start.fall | 0.71 | 1.63 | 0.96 | 0.69 | 1.43 | 1.06 |
| slew.quiet_end.rise | 0.26 | 0.31 | 0.43 | 0.25 | 0.33 | 0.93 |
| slew.quiet_end.fall | 0.63 | 1.24 | 0.33 | 0.65 | 1.15 | 0.37 |
| slew.out_phase.rise | 1.95 | 2.37 | 5.05 | 2.72 | 2.71 | 4.84 |
| slew.out_phase.fall | 1.01 | 1.22 | 2.14 | 1.15 | 1.18 | 1.15 |
| glitch.low | 0.03 | 0.12 | 0.19 | 0.04 | 0.11 | 0.06 |
| glitch.high | 0.16 | 0.68 | 0.76 | 0.10 | 0.60 | 0.06 |

28 of the 204 tables miss.

| table | worst point |
|---|---|
| hdll/sky130_fd_sc_hdll__buf_8/two/delay.out_phase.rise.wire | held-out worst -15.07 % or -2.37 ps (bound 5 % or 2 ps) at eta 0.703 and 400.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/two/slew.out_phase.rise | held-out worst +13.58 % or +19.73 ps (bound 5 % or 2 ps) at eta 0.703 and 400.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/two/slew.out_phase.fall | held-out worst +5.74 % or +13.24 ps (bound 5 % or 2 ps) at eta 1.22 and 1143 um |
| hd/sky130_fd_sc_hd__buf_8/two/slew.out_phase.rise | held-out worst +9.75 % or +9.77 ps (bound 5 % or 2 ps) at eta 0.703 and 400.7 um |
| hd/sky130_fd_sc_hd__buf_8/two/slew.out_phase.fall | held-out worst -5.63 % or -2.02 ps (bound 5 % or 2 ps) at eta 1.68 and 191.4 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/delay.out_phase.rise.wire | held-out worst +32.55 % or +3.90 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/delay.out_phase.fall.wire | held-out worst +27.13 % or +3.05 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/slew.quiet_start.fall | held-out worst +7.14 % or +5.88 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/slew.quiet_end.fall | held-out worst +5.73 % or +5.03 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/slew.out_phase.rise | held-out worst +13.53 % or +16.23 ps (bound 5 % or 2 ps) at eta 1.74 and 400.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/three/slew.out_phase.fall | held-out worst +5.89 % or +5.23 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/three/delay.out_phase.rise.wire | held-out worst +34.16 % or +4.08 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/three/delay.out_phase.fall.wire | held-out worst +29.16 % or +3.33 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/three/slew.quiet_start.fall | held-out worst +8.15 % or +4.90 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/three/slew.quiet_end.fall | held-out worst +6.21 % or +3.96 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/three/slew.out_phase.rise | held-out worst +11.86 % or +9.93 ps (bound 5 % or 2 ps) at eta 1.74 and 400.7 um |
| hd/sky130_fd_sc_hd__buf_8/three/slew.out_phase.fall | held-out worst +6.11 % or +4.06 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/delay.out_phase.rise.wire | held-out worst +9.11 % or +6.81 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/delay.out_phase.fall.wire | held-out worst +14.75 % or +7.71 ps (bound 5 % or 2 ps) at eta 4.54 and 1143 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/slew.quiet_start.fall | held-out worst +5.28 % or +7.73 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/slew.out_phase.rise | held-out worst +24.22 % or +77.86 ps (bound 5 % or 2 ps) at eta 1.19 and 1110 um |
| hdll/sky130_fd_sc_hdll__buf_8/ring/slew.out_phase.fall | held-out worst +5.74 % or +3.80 ps (bound 5 % or 2 ps) at eta 14.2 and 313.7 um |
| hd/sky130_fd_sc_hd__buf_8/ring/delay.quiet_start.rise.wire | held-out worst -46.75 % or -4.53 ps (bound 5 % or 2 ps) at eta 1.74 and 400.7 um |
| hd/sky130_fd_sc_hd__buf_8/ring/delay.quiet_end.rise.wire | held-out worst -39.11 % or -3.53 ps (bound 5 % or 2 ps) at eta 1.74 and 400.7 um |
| hd/sky130_fd_sc_hd__buf_8/ring/delay.out_phase.rise.wire | held-out worst -82.68 % or -3.44 ps (bound 5 % or 2 ps) at eta 7.95 and 191.4 um |
| hd/sky130_fd_sc_hd__buf_8/ring/delay.out_phase.fall.wire | held-out worst +22.24 % or +12.47 ps (bound 5 % or 2 ps) at eta 4.54 and 1143 um |
| hd/sky130_fd_sc_hd__buf_8/ring/slew.out_phase.rise | held-out worst -25.27 % or -35.31 ps (bound 5 % or 2 ps) at eta 1.74 and 400.7 um |
| hd/sky130_fd_sc_hd__buf_8/ring/slew.out_phase.fall | held-out worst -10.69 % or -5.01 ps (bound 5 % or 2 ps) at eta 1.74 and 400.7 um |

## Twin ordering

For every held-out point and output, whether hdll less hd from the tables has the sign that direct simulation gives. A simulated difference within a tenth of the bound counts as none, and then the tables must give none too.

| pair | topology | eta | length um | outputs whose sign matches |
|---|---|---|---|---|
| buf_8 | two | 1.35 | 21.65 | 34 of 34 |
| buf_8 | two | 0.404 | 58.61 | 34 of 34 |
| buf_8 | two | 0.778 | 65.77 | 34 of 34 |
| buf_8 | two | 1.68 | 191.4 | 34 of 34 |
| buf_8 | two | 2.34 | 313.7 | 31 of 34 |
| buf_8 | two | 0.703 | 400.7 | 30 of 34 |
| buf_8 | two | 0.565 | 1110 | 28 of 34 |
| buf_8 | two | 1.22 | 1143 | 30 of 34 |
| buf_8 | three | 5.42 | 21.65 | 34 of 34 |
| buf_8 | three | 0.665 | 58.61 | 34 of 34 |
| buf_8 | three | 2.08 | 65.77 | 34 of 34 |
| buf_8 | three | 7.95 | 191.4 | 34 of 34 |
| buf_8 | three | 14.2 | 313.7 | 31 of 34 |
| buf_8 | three | 1.74 | 400.7 | 29 of 34 |
| buf_8 | three | 1.19 | 1110 | 34 of 34 |
| buf_8 | three | 4.54 | 1143 | 33 of 34 |
| buf_8 | ring | 5.42 | 21.65 | 27 of 34 |
| buf_8 | ring | 0.665 | 58.61 | 32 of 34 |
| buf_8 | ring | 2.08 | 65.77 | 23 of 34 |
| buf_8 | ring | 7.95 | 191.4 | 27 of 34 |
| buf_8 | ring | 14.2 | 313.7 | 30 of 34 |
| buf_8 | ring | 1.74 | 400.7 | 28 of 34 |
| buf_8 | ring | 1.19 | 1110 | 31 of 34 |
| buf_8 | ring | 4.54 | 1143 | 33 of 34 |

The sign matches in 749 of 816 comparisons.
