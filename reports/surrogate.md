# Crosstalk tables of the surrogate

Written by `python -m quietline` (quietline/crosstalk/surrogate.py) in the run `python -m quietline models` at edd2f15 on 2026-12-21.

Each cell and topology is sampled with production decks of ten event windows a point, four scrambled Sobol points first (seed 12) and then up to eight a topology a round, each chosen where the Gaussian process of simulation less prior has the largest standard deviation against its bound (5 % or 2 ps, 20 mV). Sampling stops when that ratio is below 0.25 on the whole candidate grid or at 60 simulations a cell. The ratio is taken over all thirty-four outputs, and the output that sets it is named. Every pair and kit runs its rounds through the pool together. Tables hold prior plus correction on nodes spaced evenly in log, and the interpolation share is the largest miss of bilinear interpolation against the fit at the midpoints of the nodes, as a share of the bound.

The surrogate step took 337 s of wall time up to its written tables.

## Sampling

| pair | kit | topology | simulations | rounds | final ratio | output at the worst ratio | inputs | nodes | interpolation share |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | hdll | two | 20 | 3 | 0.57 | arrival.out_phase.rise.near | log eta, log Elmore delay | 33 by 33 | 0.10 |
| inv_2 | hdll | three | 20 | 3 | 2.31 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.22 |
| inv_2 | hdll | ring | 20 | 3 | 2.72 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.13 |
| inv_2 | hd | two | 20 | 3 | 0.58 | slew.quiet_start.fall | log eta, log Elmore delay | 33 by 33 | 0.17 |
| inv_2 | hd | three | 20 | 3 | 4.37 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.09 |
| inv_2 | hd | ring | 20 | 3 | 3.77 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.17 |
| nand3_1 | hdll | two | 12 | 2 | 0.18 | slew.quiet_start.rise | log eta, log Elmore delay | 17 by 17 | 0.11 |
| nand3_1 | hdll | three | 28 | 4 | 1.96 | slew.out_phase.fall | log eta, log Elmore delay | 65 by 65 | 0.39 |
| nand3_1 | hdll | ring | 20 | 3 | 0.18 | slew.quiet_start.fall | log eta, log Elmore delay | 17 by 17 | 0.14 |
| nand3_1 | hd | two | 20 | 3 | 0.07 | slew.quiet_start.rise | log eta, log Elmore delay | 17 by 17 | 0.11 |
| nand3_1 | hd | three | 20 | 3 | 2.07 | slew.out_phase.fall | log eta, log Elmore delay | 33 by 33 | 0.18 |
| nand3_1 | hd | ring | 20 | 3 | 0.10 | slew.quiet_start.rise | log eta, log Elmore delay | 17 by 17 | 0.13 |
| a22oi_1 | hdll | two | 20 | 3 | 2.52 | arrival.out_phase.rise.receiver | log eta, log L | 65 by 65 | 0.08 |
| a22oi_1 | hdll | three | 20 | 3 | 2.07 | arrival.out_phase.rise.receiver | log eta, log Elmore delay | 33 by 33 | 0.23 |
| a22oi_1 | hdll | ring | 20 | 3 | 2.87 | arrival.out_phase.rise.receiver | log eta, log Elmore delay | 65 by 65 | 0.07 |
| a22oi_1 | hd | two | 12 | 2 | 0.19 | arrival.out_phase.rise.near | log eta, log Elmore delay | 17 by 17 | 0.08 |
| a22oi_1 | hd | three | 24 | 4 | 2.66 | slew.out_phase.rise | log eta, log L | 65 by 65 | 0.17 |
| a22oi_1 | hd | ring | 24 | 4 | 1.83 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.26 |
| mux2_1 | hdll | two | 20 | 3 | 0.19 | arrival.out_phase.rise.near | log eta, log Elmore delay | 17 by 17 | 0.13 |
| mux2_1 | hdll | three | 20 | 3 | 2.01 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.22 |
| mux2_1 | hdll | ring | 20 | 3 | 3.95 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.09 |
| mux2_1 | hd | two | 20 | 3 | 0.29 | slew.out_phase.fall | log eta, log Elmore delay | 17 by 17 | 0.13 |
| mux2_1 | hd | three | 20 | 3 | 6.03 | slew.out_phase.rise | log eta, log L | 33 by 33 | 0.21 |
| mux2_1 | hd | ring | 20 | 3 | 6.53 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.30 |
| clkbuf_4 | hdll | two | 20 | 3 | 0.48 | arrival.out_phase.rise.near | log eta, log Elmore delay | 33 by 33 | 0.14 |
| clkbuf_4 | hdll | three | 20 | 3 | 4.60 | slew.out_phase.rise | log eta, log L | 33 by 33 | 0.24 |
| clkbuf_4 | hdll | ring | 20 | 3 | 2.16 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.23 |
| clkbuf_4 | hd | two | 20 | 3 | 0.72 | arrival.out_phase.rise.near | log eta, log Elmore delay | 33 by 33 | 0.13 |
| clkbuf_4 | hd | three | 20 | 3 | 4.47 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.07 |
| clkbuf_4 | hd | ring | 20 | 3 | 2.44 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.18 |
| buf_8 | hdll | two | 20 | 3 | 2.91 | arrival.out_phase.rise.near | log eta, log Elmore delay | 65 by 65 | 0.16 |
| buf_8 | hdll | three | 20 | 3 | 3.64 | slew.out_phase.rise | log eta, log Elmore delay | 33 by 33 | 0.25 |
| buf_8 | hdll | ring | 20 | 3 | 4.16 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.20 |
| buf_8 | hd | two | 20 | 3 | 3.17 | arrival.out_phase.rise.near | log eta, log Elmore delay | 65 by 65 | 0.13 |
| buf_8 | hd | three | 20 | 3 | 2.78 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.11 |
| buf_8 | hd | ring | 20 | 3 | 3.05 | slew.out_phase.rise | log eta, log Elmore delay | 65 by 65 | 0.10 |

## Inputs of the regression

Each cell and topology fits its Gaussian processes on log eta and either log L or the log of the Elmore delay of line and driver, the far end's m0 with the coupling grounded averaged over both edges' drivers. Both are fitted to the topology's own samples after every round, and the one whose leave-one-out residuals, with the kernel kept, have the smaller root mean square over all outputs is kept. The errors are in bounds at the prior, from the last round.

| pair | kit | topology | log eta, log L | log eta, log Elmore delay | inputs chosen |
|---|---|---|---|---|---|
| inv_2 | hdll | two | 0.28 | 0.15 | log eta, log Elmore delay |
| inv_2 | hdll | three | 0.79 | 0.67 | log eta, log Elmore delay |
| inv_2 | hdll | ring | 0.84 | 0.60 | log eta, log Elmore delay |
| inv_2 | hd | two | 0.24 | 0.20 | log eta, log Elmore delay |
| inv_2 | hd | three | 1.01 | 0.77 | log eta, log Elmore delay |
| inv_2 | hd | ring | 0.68 | 0.57 | log eta, log Elmore delay |
| nand3_1 | hdll | two | 0.18 | 0.13 | log eta, log Elmore delay |
| nand3_1 | hdll | three | 0.72 | 0.56 | log eta, log Elmore delay |
| nand3_1 | hdll | ring | 0.11 | 0.10 | log eta, log Elmore delay |
| nand3_1 | hd | two | 0.05 | 0.04 | log eta, log Elmore delay |
| nand3_1 | hd | three | 0.65 | 0.63 | log eta, log Elmore delay |
| nand3_1 | hd | ring | 0.10 | 0.08 | log eta, log Elmore delay |
| a22oi_1 | hdll | two | 0.41 | 0.42 | log eta, log L |
| a22oi_1 | hdll | three | 0.98 | 0.93 | log eta, log Elmore delay |
| a22oi_1 | hdll | ring | 0.99 | 0.84 | log eta, log Elmore delay |
| a22oi_1 | hd | two | 0.21 | 0.16 | log eta, log Elmore delay |
| a22oi_1 | hd | three | 0.59 | 0.60 | log eta, log L |
| a22oi_1 | hd | ring | 0.39 | 0.32 | log eta, log Elmore delay |
| mux2_1 | hdll | two | 0.12 | 0.09 | log eta, log Elmore delay |
| mux2_1 | hdll | three | 0.65 | 0.49 | log eta, log Elmore delay |
| mux2_1 | hdll | ring | 0.66 | 0.53 | log eta, log Elmore delay |
| mux2_1 | hd | two | 0.11 | 0.09 | log eta, log Elmore delay |
| mux2_1 | hd | three | 0.73 | 0.75 | log eta, log L |
| mux2_1 | hd | ring | 0.80 | 0.62 | log eta, log Elmore delay |
| clkbuf_4 | hdll | two | 0.12 | 0.09 | log eta, log Elmore delay |
| clkbuf_4 | hdll | three | 0.78 | 0.84 | log eta, log L |
| clkbuf_4 | hdll | ring | 0.53 | 0.46 | log eta, log Elmore delay |
| clkbuf_4 | hd | two | 0.22 | 0.19 | log eta, log Elmore delay |
| clkbuf_4 | hd | three | 1.01 | 0.81 | log eta, log Elmore delay |
| clkbuf_4 | hd | ring | 0.53 | 0.48 | log eta, log Elmore delay |
| buf_8 | hdll | two | 0.53 | 0.50 | log eta, log Elmore delay |
| buf_8 | hdll | three | 0.95 | 0.74 | log eta, log Elmore delay |
| buf_8 | hdll | ring | 0.74 | 0.68 | log eta, log Elmore delay |
| buf_8 | hd | two | 0.56 | 0.52 | log eta, log Elmore delay |
| buf_8 | hd | three | 0.65 | 0.57 | log eta, log Elmore delay |
| buf_8 | hd | ring | 0.67 | 0.66 | log eta, log Elmore delay |

## Drive

Every line is driven through the pin and side state of the slowest arc of its edge, as the tables name them. The prior takes its driver resistance from the kept reduced driver of the edge, read at each line's effective capacitance with its coupling grounded, or from the load slope of the project's delay table where the playback left the reduced driver out. Its near-end and far-end arrivals are the single-pole delays of the driven line's moments at both ends.

| kit | cell | edge | pin | side state | prior's driver |
|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__inv_2 | rise | A | none | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__inv_2 | fall | A | none | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__inv_2 | rise | A | none | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__inv_2 | fall | A | none | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__nand3_1 | rise | C | A=1, B=1 | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__nand3_1 | fall | C | A=1, B=1 | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__nand3_1 | rise | C | A=1, B=1 | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__nand3_1 | fall | B | A=1, C=1 | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__a22oi_1 | rise | A2 | A1=1, B1=1, B2=0 | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__a22oi_1 | fall | A2 | A1=1, B1=1, B2=0 | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__a22oi_1 | rise | A2 | A1=1, B1=1, B2=0 | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__a22oi_1 | fall | A2 | A1=1, B1=1, B2=0 | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__mux2_1 | rise | S | A0=1, A1=0 | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__mux2_1 | fall | S | A0=1, A1=0 | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__mux2_1 | rise | S | A0=1, A1=0 | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__mux2_1 | fall | S | A0=0, A1=1 | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | rise | A | none | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | fall | A | none | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__clkbuf_4 | rise | A | none | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__clkbuf_4 | fall | A | none | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__buf_8 | rise | A | none | reduced driver at the line's effective capacitance |
| hdll | sky130_fd_sc_hdll__buf_8 | fall | A | none | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__buf_8 | rise | A | none | reduced driver at the line's effective capacitance |
| hd | sky130_fd_sc_hd__buf_8 | fall | A | none | reduced driver at the line's effective capacitance |

## Values at named points

Far-end arrivals of a rising victim in ps, and the glitch peak on a low victim in mV, read from the written tables at the middle of each topology's box.

| kit | cell | topology | eta | length um | in-phase | quiet-start | quiet-end | out-phase | glitch |
|---|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__inv_2 | two | 0.97 | 138 | 101.1 | 128.5 | 125.9 | 178.0 | 57.1 |
| hdll | sky130_fd_sc_hdll__inv_2 | three | 3.05 | 138 | 81.2 | 141.1 | 135.0 | 271.5 | 158.6 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 3.05 | 138 | 81.2 | 137.6 | 126.8 | 267.6 | 112.2 |
| hd | sky130_fd_sc_hd__inv_2 | two | 0.97 | 138 | 102.4 | 127.3 | 124.9 | 170.0 | 61.5 |
| hd | sky130_fd_sc_hd__inv_2 | three | 3.05 | 138 | 84.5 | 138.7 | 133.3 | 261.5 | 169.5 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 3.05 | 138 | 84.4 | 135.3 | 125.5 | 257.8 | 122.2 |
| hdll | sky130_fd_sc_hdll__nand3_1 | two | 0.97 | 89.6 | 166.1 | 199.9 | 199.8 | 242.7 | 100.2 |
| hdll | sky130_fd_sc_hdll__nand3_1 | three | 3.05 | 89.6 | 140.4 | 213.2 | 213.2 | 341.4 | 255.4 |
| hdll | sky130_fd_sc_hdll__nand3_1 | ring | 3.05 | 89.6 | 140.3 | 204.5 | 205.3 | 310.8 | 205.4 |
| hd | sky130_fd_sc_hd__nand3_1 | two | 0.97 | 89.6 | 159.1 | 189.7 | 189.8 | 229.1 | 109.5 |
| hd | sky130_fd_sc_hd__nand3_1 | three | 3.05 | 89.6 | 135.4 | 201.6 | 202.1 | 314.7 | 277.7 |
| hd | sky130_fd_sc_hd__nand3_1 | ring | 3.05 | 89.6 | 135.2 | 192.9 | 194.3 | 289.3 | 224.1 |
| hdll | sky130_fd_sc_hdll__a22oi_1 | two | 0.97 | 58.5 | 320.8 | 371.5 | 368.9 | 443.6 | 25.7 |
| hdll | sky130_fd_sc_hdll__a22oi_1 | three | 3.05 | 58.5 | 285.6 | 395.6 | 389.5 | 626.7 | 62.6 |
| hdll | sky130_fd_sc_hdll__a22oi_1 | ring | 3.05 | 58.5 | 285.4 | 392.4 | 381.5 | 614.2 | 52.0 |
| hd | sky130_fd_sc_hd__a22oi_1 | two | 0.97 | 58.5 | 281.4 | 325.9 | 323.6 | 387.5 | 30.1 |
| hd | sky130_fd_sc_hd__a22oi_1 | three | 3.05 | 58.5 | 250.3 | 346.7 | 341.3 | 547.5 | 74.2 |
| hd | sky130_fd_sc_hd__a22oi_1 | ring | 3.05 | 58.5 | 250.4 | 343.7 | 333.7 | 537.8 | 61.5 |
| hdll | sky130_fd_sc_hdll__mux2_1 | two | 0.97 | 98.3 | 307.0 | 346.5 | 343.1 | 401.2 | 47.2 |
| hdll | sky130_fd_sc_hdll__mux2_1 | three | 3.05 | 98.3 | 278.2 | 364.8 | 356.8 | 541.0 | 127.8 |
| hdll | sky130_fd_sc_hdll__mux2_1 | ring | 3.05 | 98.3 | 278.3 | 360.7 | 346.7 | 538.6 | 93.5 |
| hd | sky130_fd_sc_hd__mux2_1 | two | 0.97 | 98.3 | 288.9 | 324.9 | 321.8 | 369.5 | 53.2 |
| hd | sky130_fd_sc_hd__mux2_1 | three | 3.05 | 98.3 | 262.4 | 341.3 | 334.1 | 505.9 | 143.1 |
| hd | sky130_fd_sc_hd__mux2_1 | ring | 3.05 | 98.3 | 262.4 | 337.2 | 324.0 | 502.2 | 103.9 |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | two | 0.97 | 172 | 159.1 | 177.4 | 176.4 | 200.0 | 81.2 |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | three | 3.05 | 172 | 144.4 | 185.0 | 182.7 | 261.3 | 217.0 |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | ring | 3.05 | 172 | 144.4 | 181.5 | 177.8 | 251.1 | 160.9 |
| hd | sky130_fd_sc_hd__clkbuf_4 | two | 0.97 | 172 | 153.5 | 170.2 | 169.3 | 190.7 | 88.6 |
| hd | sky130_fd_sc_hd__clkbuf_4 | three | 3.05 | 172 | 140.0 | 177.2 | 175.3 | 248.7 | 235.7 |
| hd | sky130_fd_sc_hd__clkbuf_4 | ring | 3.05 | 172 | 140.1 | 173.8 | 170.5 | 236.3 | 178.2 |
| hdll | sky130_fd_sc_hdll__buf_8 | two | 0.97 | 200 | 105.2 | 116.2 | 115.4 | 131.5 | 62.3 |
| hdll | sky130_fd_sc_hdll__buf_8 | three | 3.05 | 200 | 96.9 | 121.0 | 119.1 | 168.0 | 166.9 |
| hdll | sky130_fd_sc_hdll__buf_8 | ring | 3.05 | 200 | 96.9 | 119.6 | 116.2 | 162.3 | 123.1 |
| hd | sky130_fd_sc_hd__buf_8 | two | 0.97 | 200 | 105.4 | 115.4 | 114.7 | 128.2 | 68.7 |
| hd | sky130_fd_sc_hd__buf_8 | three | 3.05 | 200 | 97.8 | 119.9 | 118.1 | 162.3 | 178.7 |
| hd | sky130_fd_sc_hd__buf_8 | ring | 3.05 | 200 | 97.8 | 118.5 | 115.4 | 160.6 | 137.0 |

## Windows that are not monotone

The share of samples whose window crosses 20 %, 50 % or 80 % more than once at the victim's near or far end. The arrival tables at all three ends and the slew table of a mode and edge come from the same window, so each share counts for those four tables.

| pair | kit | topology | in-phase rise | in-phase fall | quiet-start rise | quiet-start fall | quiet-end rise | quiet-end fall | out-phase rise | out-phase fall |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | hdll | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 35 % | 0 % |
| inv_2 | hdll | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 65 % | 0 % |
| inv_2 | hdll | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 85 % | 0 % |
| inv_2 | hd | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 25 % | 0 % |
| inv_2 | hd | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 65 % | 0 % |
| inv_2 | hd | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 75 % | 0 % |
| nand3_1 | hdll | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| nand3_1 | hdll | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 36 % | 7 % |
| nand3_1 | hdll | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| nand3_1 | hd | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| nand3_1 | hd | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 25 % | 15 % |
| nand3_1 | hd | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| a22oi_1 | hdll | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 20 % | 0 % |
| a22oi_1 | hdll | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 70 % | 0 % |
| a22oi_1 | hdll | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 60 % | 0 % |
| a22oi_1 | hd | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 17 % | 0 % |
| a22oi_1 | hd | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 54 % | 0 % |
| a22oi_1 | hd | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 46 % | 0 % |
| mux2_1 | hdll | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 20 % | 0 % |
| mux2_1 | hdll | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 50 % | 0 % |
| mux2_1 | hdll | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 40 % | 0 % |
| mux2_1 | hd | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 10 % | 0 % |
| mux2_1 | hd | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 45 % | 0 % |
| mux2_1 | hd | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 45 % | 0 % |
| clkbuf_4 | hdll | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 5 % | 0 % |
| clkbuf_4 | hdll | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 45 % | 15 % |
| clkbuf_4 | hdll | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 35 % | 0 % |
| clkbuf_4 | hd | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| clkbuf_4 | hd | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 40 % | 15 % |
| clkbuf_4 | hd | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 25 % | 0 % |
| buf_8 | hdll | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 20 % | 0 % |
| buf_8 | hdll | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 55 % | 0 % |
| buf_8 | hdll | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 50 % | 0 % |
| buf_8 | hd | two | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 20 % | 0 % |
| buf_8 | hd | three | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 55 % | 0 % |
| buf_8 | hd | ring | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 50 % | 0 % |

## Coupled near-end skew

The victim's last near-end 50 % crossing less the aggressors' in the coupled windows, in ps, from the least to the greatest over both edges and every sample. It is recorded, not gated.

| pair | kit | topology | in-phase | out-phase |
|---|---|---|---|---|
| inv_2 | hdll | two | 0.0 to 0.0 | -583.5 to 583.5 |
| inv_2 | hdll | three | 0.0 to 0.0 | -559.1 to 1221.6 |
| inv_2 | hdll | ring | 0.0 to 0.0 | -1325.6 to 1325.6 |
| inv_2 | hd | two | 0.0 to 0.0 | -542.0 to 542.0 |
| inv_2 | hd | three | 0.0 to 0.0 | -458.2 to 1137.0 |
| inv_2 | hd | ring | 0.0 to 0.0 | -1237.5 to 1237.5 |
| nand3_1 | hdll | two | 0.0 to 0.0 | -60.7 to 60.7 |
| nand3_1 | hdll | three | 0.0 to 0.0 | -0.6 to 1076.4 |
| nand3_1 | hdll | ring | 0.0 to 0.0 | -500.5 to 500.5 |
| nand3_1 | hd | two | 0.0 to 0.0 | -16.5 to 16.5 |
| nand3_1 | hd | three | 0.0 to 0.0 | -0.5 to 992.5 |
| nand3_1 | hd | ring | 0.0 to 0.0 | -150.1 to 150.1 |
| a22oi_1 | hdll | two | 0.0 to 0.0 | -421.9 to 421.9 |
| a22oi_1 | hdll | three | 0.0 to 0.0 | -413.4 to 867.9 |
| a22oi_1 | hdll | ring | 0.0 to 0.0 | -929.8 to 929.8 |
| a22oi_1 | hd | two | 0.0 to 0.0 | -373.4 to 373.4 |
| a22oi_1 | hd | three | 0.0 to 0.0 | -338.0 to 783.1 |
| a22oi_1 | hd | ring | 0.0 to 0.0 | -836.6 to 836.6 |
| mux2_1 | hdll | two | 0.0 to 0.0 | -576.6 to 576.6 |
| mux2_1 | hdll | three | 0.0 to 0.0 | -523.5 to 1247.2 |
| mux2_1 | hdll | ring | 0.0 to 0.0 | -1351.5 to 1351.5 |
| mux2_1 | hd | two | 0.0 to 0.0 | -540.9 to 540.9 |
| mux2_1 | hd | three | 0.0 to 0.0 | -436.0 to 1161.9 |
| mux2_1 | hd | ring | 0.0 to 0.0 | -1261.4 to 1261.4 |
| clkbuf_4 | hdll | two | 0.0 to 0.0 | -274.4 to 274.4 |
| clkbuf_4 | hdll | three | 0.0 to 0.0 | -0.0 to 962.0 |
| clkbuf_4 | hdll | ring | 0.0 to 0.0 | -935.7 to 935.7 |
| clkbuf_4 | hd | two | 0.0 to 0.0 | -217.6 to 217.6 |
| clkbuf_4 | hd | three | 0.0 to 0.0 | 0.0 to 857.9 |
| clkbuf_4 | hd | ring | 0.0 to 0.0 | -854.9 to 854.9 |
| buf_8 | hdll | two | 0.0 to 0.0 | -160.2 to 160.2 |
| buf_8 | hdll | three | 0.0 to 0.0 | -53.8 to 603.8 |
| buf_8 | hdll | ring | 0.0 to 0.0 | -481.1 to 481.1 |
| buf_8 | hd | two | 0.0 to 0.0 | -141.1 to 141.1 |
| buf_8 | hd | three | 0.0 to 0.0 | 0.0 to 551.6 |
| buf_8 | hd | ring | 0.0 to 0.0 | -429.1 to 429.1 |

## Order of the modes

In-phase, quiet, out-phase is checked on the raw far-end arrivals of every sample at both quiet levels. 19 of the 2880 checks of the 720 samples break it.

| kit | cell | topology | eta | length um | edge | quiet level | in-phase ps | quiet ps | out-phase ps |
|---|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 15.4 | 950.1 | fall | quiet-end | 55.4 | 258.4 | 141.8 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 12.6 | 320.8 | fall | quiet-end | 43.6 | 115.4 | 99.3 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 15.4 | 661.6 | fall | quiet-end | 49.8 | 196.2 | 121.9 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 15.4 | 460.7 | fall | quiet-end | 45.8 | 151.8 | 108.2 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 5.06 | 950.1 | fall | quiet-end | 67.4 | 199.7 | 175.4 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 5.6 | 661.6 | fall | quiet-end | 57.9 | 156.5 | 140.4 |
| hdll | sky130_fd_sc_hdll__inv_2 | ring | 15.4 | 223.4 | fall | quiet-end | 40.8 | 98.0 | 90.6 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 15.4 | 950.1 | fall | quiet-end | 61.0 | 266.8 | 160.7 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 12.6 | 320.8 | fall | quiet-end | 47.4 | 123.9 | 114.3 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 5.6 | 950.1 | fall | quiet-end | 73.6 | 211.9 | 191.9 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 11.4 | 519.7 | fall | quiet-end | 53.4 | 162.0 | 132.3 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 13.9 | 746.4 | fall | quiet-end | 57.4 | 217.4 | 147.4 |
| hd | sky130_fd_sc_hd__inv_2 | ring | 9.28 | 950.1 | fall | quiet-end | 66.8 | 235.3 | 175.7 |
| hdll | sky130_fd_sc_hdll__a22oi_1 | ring | 15.4 | 171 | fall | quiet-end | 92.9 | 228.5 | 225.1 |
| hdll | sky130_fd_sc_hdll__mux2_1 | ring | 15.4 | 483.2 | fall | quiet-end | 412.7 | 696.2 | 620.9 |
| hdll | sky130_fd_sc_hdll__mux2_1 | ring | 15.4 | 293.8 | fall | quiet-end | 402.6 | 604.3 | 590.7 |
| hdll | sky130_fd_sc_hdll__mux2_1 | ring | 7.58 | 483.2 | fall | quiet-end | 424.1 | 647.5 | 636.6 |
| hd | sky130_fd_sc_hd__mux2_1 | ring | 15.4 | 483.2 | fall | quiet-end | 373.5 | 645.4 | 579.6 |
| hd | sky130_fd_sc_hd__mux2_1 | ring | 15.4 | 293.8 | fall | quiet-end | 363.8 | 555.5 | 547.5 |

## Second simulation

One production deck at a middle node of each cell's three-line tables, compared with the values read from the written files. An output fails when its table value lies no nearer to its own simulation than to twice or half of it, to the same output of another mode or edge, or to the other glitch, leaving out those within two bounds of it. Outputs whose table is uncertain at a node of the fit are not judged here, because the unseen-point check leaves those tables out. The accuracy itself is the unseen-point check's to judge, and the table gives the largest error of the judged outputs as a share of the bound.

| kit | cell | eta | length um | outputs judged | within the bound | largest share | output | table | simulation | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__inv_2 | 3.05 | 137.8 | 33 of 34 | 33 | 0.08 | arrival.out_phase.rise.near | 269.5 ps | 270.7 ps | 0 |
| hd | sky130_fd_sc_hd__inv_2 | 3.05 | 137.8 | 33 of 34 | 33 | 0.12 | arrival.out_phase.rise.far | 261.3 ps | 259.8 ps | 0 |
| hdll | sky130_fd_sc_hdll__nand3_1 | 3.05 | 89.61 | 32 of 34 | 32 | 0.03 | arrival.out_phase.fall.near | 258.9 ps | 258.5 ps | 0 |
| hd | sky130_fd_sc_hd__nand3_1 | 3.05 | 89.61 | 32 of 34 | 32 | 0.13 | arrival.out_phase.fall.near | 266.5 ps | 264.8 ps | 0 |
| hdll | sky130_fd_sc_hdll__a22oi_1 | 3.05 | 58.48 | 33 of 34 | 33 | 0.06 | arrival.out_phase.rise.far | 626.8 ps | 625.0 ps | 0 |
| hd | sky130_fd_sc_hd__a22oi_1 | 3.05 | 58.48 | 32 of 34 | 32 | 0.01 | arrival.out_phase.rise.near | 546.9 ps | 547.3 ps | 0 |
| hdll | sky130_fd_sc_hdll__mux2_1 | 3.05 | 98.31 | 33 of 34 | 33 | 0.22 | arrival.out_phase.rise.near | 539.4 ps | 545.4 ps | 0 |
| hd | sky130_fd_sc_hd__mux2_1 | 3.05 | 98.31 | 33 of 34 | 33 | 0.17 | arrival.out_phase.rise.near | 504.8 ps | 509.0 ps | 0 |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | 3.05 | 172.3 | 32 of 34 | 32 | 0.24 | arrival.out_phase.rise.near | 257.5 ps | 260.6 ps | 0 |
| hd | sky130_fd_sc_hd__clkbuf_4 | 3.05 | 172.3 | 32 of 34 | 32 | 0.33 | slew.quiet_end.fall | 68.0 ps | 66.9 ps | 0 |
| hdll | sky130_fd_sc_hdll__buf_8 | 3.05 | 200 | 32 of 34 | 32 | 0.14 | slew.in_phase.rise | 37.5 ps | 37.3 ps | 0 |
| hd | sky130_fd_sc_hd__buf_8 | 3.05 | 200 | 33 of 34 | 33 | 0.33 | arrival.out_phase.rise.near | 156.6 ps | 159.3 ps | 0 |
