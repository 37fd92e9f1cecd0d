# Runs for the cases of the second review

Each case of the second review was run on this machine on 2026-12-19, on the tree of commit
4a6dac6, with the driver libraries that `python -m quietline sample` had written to build/lib. The
met1 figures are the design's (0.893 ohm/um; 7.4 aF/um to ground for the middle wire, 46 aF/um for
the edge wire, 113 aF/um to each neighbour at minimum spacing), since the wire model is not built.
Times are in picoseconds.

## Case 1: receiver part of the buf_8 ring

`production.production_deck(KIT, "buf_8", "ring", 113/7.4, 2000, Wire(0.893, 7.4e-18), 20)`,
input transition 0.1 ns, one transient of eight windows for each kit.

| kit | edge | receiver in-phase | receiver quiet | receiver out-phase | ordered |
|---|---|---|---|---|---|
| hd | rise | 33.0 | 45.5 | 48.4 | yes |
| hd | fall | 57.9 | 348.4 | 458.2 | yes |
| hdll | rise | 34.7 | 41.8 | 44.6 | yes |
| hdll | fall | 65.7 | 413.3 | 671.2 | yes |

The same runs flag the far end. The out-phase rise crosses 50 % more than once in both kits, and the
49 % to 51 % spread reaches 87 ps (hd) and 152 ps (hdll) on the out-phase fall. A victim held high
dips by 1.14 V (hd) and 1.15 V (hdll), past the receiver's threshold, which is glitch propagation
and belongs to the next release.

## Case 2: outer and middle victims of the three-line bus

Ideal-source N = 40 ladders from `bus.ideal_deck`, R_T = C_T = 0, eta 15.3, delay to 50 % in units
of RC. The outer victim was run as a three-line bus whose observed line is line 1, through a
topology entry added for that run only.

| victim | in-phase | quiet | out-phase |
|---|---|---|---|
| middle line of three | 0.379 | 9.962 | 23.235 |
| outer line of three | 0.379 | 4.145 | 10.560 |
| either line of two | 0.379 | 1.981 | 11.968 |

## Case 3: driver part against input transition

`production.production_deck("hd", "buf_8", "two", 113/46, 200, Wire(0.893, 46e-18), 20, transition=T)`.

| input transition | in-phase rise | quiet rise | out-phase rise | in-phase fall | quiet fall | out-phase fall |
|---|---|---|---|---|---|---|
| 0.05 ns | 84.6 | 100.8 | 144.7 | 114.7 | 127.1 | 136.3 |
| 0.1 ns | 102.5 | 118.7 | 162.4 | 137.5 | 149.9 | 158.9 |
| 0.4 ns | 159.8 | 177.7 | 219.7 | 260.9 | 275.8 | 286.2 |
