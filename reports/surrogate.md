# Crosstalk tables of the surrogate

Written by `python -m quietline` (quietline/surrogate.py) in the run `python -m quietline sample` at b4e315a on 2026-12-20.

Each cell and topology is sampled with production decks of ten event windows a point, four scrambled Sobol points first (seed 12) and then up to eight a topology a round, each chosen where the Gaussian process of simulation less prior has the largest standard deviation against its bound (5 % or 2 ps, 20 mV). Sampling stops when that ratio is below 0.25 on the whole candidate grid or at 60 simulations a cell. The ratio is taken over all thirty-four outputs, and the output that sets it is named. Tables hold prior plus correction on nodes spaced evenly in log, and the interpolation share is the largest miss of bilinear interpolation against the fit at the midpoints of the nodes, as a share of the bound.

The surrogate step took 595 s of wall time.

## Sampling

| kit | cell | topology | simulations | rounds | final ratio | output at the worst ratio | nodes | interpolation share |
|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__buf_8 | two | 20 | 3 | 3.42 | slew.out_phase.rise | 65 by 65 | 0.20 |
| hdll | sky130_fd_sc_hdll__buf_8 | three | 20 | 3 | 1.63 | slew.out_phase.rise | 65 by 65 | 0.19 |
| hdll | sky130_fd_sc_hdll__buf_8 | ring | 20 | 3 | 3.77 | slew.out_phase.rise | 65 by 65 | 0.27 |
| hd | sky130_fd_sc_hd__buf_8 | two | 20 | 3 | 1.39 | slew.out_phase.rise | 65 by 65 | 0.13 |
| hd | sky130_fd_sc_hd__buf_8 | three | 20 | 3 | 1.46 | delay.quiet_end.rise.receiver | 65 by 65 | 0.19 |
| hd | sky130_fd_sc_hd__buf_8 | ring | 20 | 3 | 2.85 | slew.out_phase.fall | 65 by 65 | 0.24 |

## Drive

Every line is driven through the pin and side state of the slowest arc of its edge, as the tables name them. The prior takes its driver resistance from the kept reduced driver of the edge, or from the load slope of the project's delay table where the playback left the reduced driver out.

| kit | cell | edge | pin | side state | prior's driver |
|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__buf_8 | rise | A | none | load slope of the project's delay table (the reduced driver misses its playback) |
| hdll | sky130_fd_sc_hdll__buf_8 | fall | A | none | load slope of the project's delay table (the reduced driver misses its playback) |
| hd | sky130_fd_sc_hd__buf_8 | rise | A | none | load slope of the project's delay table (the reduced driver misses its playback) |
| hd | sky130_fd_sc_hd__buf_8 | fall | A | none | load slope of the project's delay table (the reduced driver misses its playback) |

## Values at named points

Far-end delays (driver and wire parts) of a rising victim in ps, and the glitch peak on a low victim in mV, read from the written tables at the middle of each topology's box.

| kit | cell | topology | eta | length um | in-phase | quiet-start | quiet-end | out-phase | glitch |
|---|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__buf_8 | two | 0.97 | 200 | 105.3 | 116.0 | 115.5 | 136.0 | 64.3 |
| hdll | sky130_fd_sc_hdll__buf_8 | three | 3.05 | 200 | 97.0 | 121.1 | 119.1 | 164.4 | 165.8 |
| hdll | sky130_fd_sc_hdll__buf_8 | ring | 3.05 | 200 | 97.0 | 119.6 | 116.2 | 164.7 | 124.9 |
| hd | sky130_fd_sc_hd__buf_8 | two | 0.97 | 200 | 105.5 | 115.9 | 115.5 | 131.8 | 69.8 |
| hd | sky130_fd_sc_hd__buf_8 | three | 3.05 | 200 | 97.8 | 119.9 | 118.1 | 159.0 | 179.7 |
| hd | sky130_fd_sc_hd__buf_8 | ring | 3.05 | 200 | 98.0 | 115.2 | 112.8 | 152.5 | 138.8 |

## Order of the modes

In-phase, quiet, out-phase is checked on the raw far-end delays of every sample at both quiet levels. 0 of the 480 checks of the 120 samples break it.

## Second simulation

One production deck at a middle node of each cell's three-line tables, compared with the values read from the written files. An output fails when its table value lies no nearer to its own simulation than to twice or half of it, to the same output of another mode or edge, or to the other glitch, leaving out those within two bounds of it. The accuracy itself is the unseen-point check's to judge; the table gives the largest error as a share of the bound.

| kit | cell | eta | length um | outputs within the bound | largest share | output | table | simulation | misses |
|---|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__buf_8 | 3.05 | 200 | 34 of 34 | 0.44 | slew.out_phase.rise | 83.8 ps | 82.0 ps | 0 |
| hd | sky130_fd_sc_hd__buf_8 | 3.05 | 200 | 34 of 34 | 0.55 | slew.out_phase.rise | 58.1 ps | 56.6 ps | 0 |
