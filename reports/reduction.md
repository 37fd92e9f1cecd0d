# Reduced drivers

Written by `python -m quietline` (quietline/reduction.py) in the run `python -m quietline sample` at 0dafe14 on 2026-12-20.

Each cell and output edge is reduced to a ramp source of length T behind a resistance R_drv, its output node carrying C_out beside the load. d0 is the delay from the input's 50 % crossing to the middle of the source's ramp. The four parameters are fitted by least squares, in relative error, to the delays and slews of the project's own Liberty at the production decks' input transition (0.1 ns). The loads run from the smallest bus load to the output's max_capacitance, and the arc is the cell's slowest for the edge at max_capacitance. The smallest bus load is the shortest two-line bus at the widest spacing, its ground capacitance, one coupling and the receiver's pin. The column fit worst is the largest relative error that the fitted source leaves against the table over these loads.

Each cell is played back in one ngspice deck. The transistor netlist and the reduced driver of each edge drive copies of one ideal T-ladder of N = 40, with the middle wire of the three-line bus at 1.6 um spacing (0.89285 Ohm/um and 39.24 aF/um to ground) and no coupling, ending on the receiver's pin capacitance. That spacing gives the middle wire its largest ground capacitance. The length is half the end of the twin pair's length axis. Far-end delay from the input's 50 % crossing and far-end slew must agree with the transistor netlist's within 10 %. A cell and edge that misses is left out of drivers.json.

The column R_drv / kit is the project's R_drv over the R_drv of the same model fitted to the kit's own table row of the cell, arc and edge over the same loads. It is reported and not gated. R_T and C_T are taken on the playback line at the playback length.

## Drivers

| kit | cell | edge | pin | d0 ns | R_drv kOhm | C_out pF | T ns | fit worst % | length um | delay error % | slew error % | R_drv / kit | R_T | C_T | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hdll | sky130_fd_sc_hdll__inv_2 | rise | A | 0.0622 | 4.551 | 8.58e-23 | 0.05216 | 19.22 | 475.0 | -5.67 | +5.78 | 1.161 | 10.73 | 0.2727 | yes |
| hdll | sky130_fd_sc_hdll__inv_2 | fall | A | 0.03803 | 1.711 | 2.22e-24 | 0.04319 | 23.09 | 475.0 | -5.55 | +10.25 | 0.986 | 4.035 | 0.2727 | no |
| hdll | sky130_fd_sc_hdll__nand3_1 | rise | C | 0.09607 | 9.533 | 4.467e-27 | 0.1668 | 14.97 | 200.8 | -1.18 | -2.41 | 1.152 | 53.17 | 0.6452 | yes |
| hdll | sky130_fd_sc_hdll__nand3_1 | fall | C | 0.07651 | 8.585 | 4.114e-31 | 0.1171 | 18.30 | 200.8 | -0.84 | -0.75 | 1.112 | 47.89 | 0.6452 | yes |
| hdll | sky130_fd_sc_hdll__a22oi_1 | rise | A2 | 0.1895 | 20.39 | 3.207e-25 | 0.3833 | 12.89 | 85.5 | +3.22 | -1.25 | 1.082 | 267.1 | 1.515 | yes |
| hdll | sky130_fd_sc_hdll__a22oi_1 | fall | A2 | 0.07792 | 6.289 | 1.404e-29 | 0.1219 | 12.62 | 85.5 | +13.10 | -3.90 | 1.033 | 82.38 | 1.515 | no |
| hdll | sky130_fd_sc_hdll__mux2_1 | rise | S | 0.2476 | 8.866 | 2.125e-21 | 0.103 | 17.18 | 241.6 | -0.92 | +0.17 | 1.209 | 41.1 | 0.5362 | yes |
| hdll | sky130_fd_sc_hdll__mux2_1 | fall | S | 0.3995 | 3.043 | 0.01324 | 7.65e-13 | 17.89 | 241.6 | +2.09 | -0.81 | 0.885 | 14.11 | 0.5362 | yes |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | rise | A | 0.1344 | 2.268 | 0.001285 | 0.06084 | 18.02 | 742.0 | -3.24 | +5.37 | 0.891 | 3.423 | 0.1746 | yes |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | fall | A | 0.1769 | 1.335 | 0.007295 | 0.05247 | 20.54 | 742.0 | -2.64 | +5.83 | 0.929 | 2.016 | 0.1746 | yes |
| hdll | sky130_fd_sc_hdll__buf_8 | rise | A | 0.09008 | 1.134 | 0.004245 | 0.03673 | 18.90 | 1000.0 | -0.04 | +11.66 | 0.837 | 1.27 | 0.1296 | no |
| hdll | sky130_fd_sc_hdll__buf_8 | fall | A | 0.1383 | 0.3993 | 0.0331 | 0.0187 | 21.58 | 1000.0 | +1.85 | +13.52 | 0.821 | 0.4472 | 0.1296 | no |
| hd | sky130_fd_sc_hd__inv_2 | rise | A | 0.06706 | 4.219 | 6.91e-26 | 0.06391 | 18.99 | 475.0 | -4.97 | +5.42 | 1.181 | 9.948 | 0.2522 | yes |
| hd | sky130_fd_sc_hd__inv_2 | fall | A | 0.04322 | 1.726 | 3.143e-23 | 0.05407 | 23.56 | 475.0 | -8.00 | +7.25 | 0.983 | 4.071 | 0.2522 | yes |
| hd | sky130_fd_sc_hd__nand3_1 | rise | C | 0.09997 | 8.808 | 1.871e-27 | 0.1539 | 15.00 | 200.8 | +0.44 | -2.96 | 1.177 | 49.13 | 0.5966 | yes |
| hd | sky130_fd_sc_hd__nand3_1 | fall | B | 0.08393 | 8.52 | 3.275e-27 | 0.1155 | 19.53 | 200.8 | +0.16 | -0.98 | 1.107 | 47.52 | 0.5966 | yes |
| hd | sky130_fd_sc_hd__a22oi_1 | rise | A2 | 0.1724 | 18.02 | 1.035e-25 | 0.3321 | 14.91 | 85.5 | +3.15 | -1.72 | 1.078 | 236.1 | 1.401 | yes |
| hd | sky130_fd_sc_hd__a22oi_1 | fall | A2 | 0.08278 | 6.187 | 1.585e-24 | 0.1192 | 16.21 | 85.5 | +12.18 | -4.69 | 1.029 | 81.04 | 1.401 | no |
| hd | sky130_fd_sc_hd__mux2_1 | rise | S | 0.2391 | 8.297 | 2.389e-21 | 0.09484 | 17.48 | 241.6 | +0.16 | +0.08 | 1.231 | 38.46 | 0.4959 | yes |
| hd | sky130_fd_sc_hd__mux2_1 | fall | S | 0.3666 | 3.323 | 0.004699 | 0.1142 | 18.28 | 241.6 | +2.91 | -5.17 | 0.954 | 15.41 | 0.4959 | yes |
| hd | sky130_fd_sc_hd__clkbuf_4 | rise | A | 0.1326 | 2.105 | 0.001491 | 0.05515 | 17.97 | 742.0 | -2.18 | +5.65 | 0.911 | 3.178 | 0.1615 | yes |
| hd | sky130_fd_sc_hd__clkbuf_4 | fall | A | 0.1688 | 1.344 | 0.005747 | 0.05049 | 21.82 | 742.0 | -1.63 | +6.53 | 0.932 | 2.029 | 0.1615 | yes |
| hd | sky130_fd_sc_hd__buf_8 | rise | A | 0.09134 | 1.061 | 0.003399 | 0.03565 | 19.53 | 1000.0 | -0.32 | +11.45 | 0.856 | 1.189 | 0.1198 | no |
| hd | sky130_fd_sc_hd__buf_8 | fall | A | 0.1344 | 0.4201 | 0.02102 | 0.02912 | 25.79 | 1000.0 | +1.54 | +12.27 | 0.838 | 0.4705 | 0.1198 | no |

## Receivers

| kit | receiver | pin | C_in pF |
|---|---|---|---|
| hdll | sky130_fd_sc_hdll__inv_2 | A | 0.00508342 |
| hd | sky130_fd_sc_hd__inv_2 | A | 0.00470092 |

## Misses

These cells and edges are left out of the reduced drivers.

- hdll sky130_fd_sc_hdll__inv_2 fall: slew +10.25 % against the transistor netlist at 475.0 um
- hdll sky130_fd_sc_hdll__a22oi_1 fall: delay +13.10 % against the transistor netlist at 85.5 um
- hdll sky130_fd_sc_hdll__buf_8 rise: slew +11.66 % against the transistor netlist at 1000.0 um
- hdll sky130_fd_sc_hdll__buf_8 fall: slew +13.52 % against the transistor netlist at 1000.0 um
- hd sky130_fd_sc_hd__a22oi_1 fall: delay +12.18 % against the transistor netlist at 85.5 um
- hd sky130_fd_sc_hd__buf_8 rise: slew +11.45 % against the transistor netlist at 1000.0 um
- hd sky130_fd_sc_hd__buf_8 fall: slew +12.27 % against the transistor netlist at 1000.0 um
