# Kit median error of the driver libraries

The median error of the project's delay and slew tables against the kit's own tables at the same
corner, as `signoff run` reports it in its reference check. The figures come from the CI run of
commit 7613200 under `taskset -c 0,1` on a clean clone, on 2026-12-19. The bound is 10 % for
netlists extracted with parasitics.

| configuration | corner | cells | entries compared | median error | furthest cell |
|---|---|---|---|---|---|
| hdll | tt_025C_1v80 | inv_2, buf_8 | 1304 | 6.18 % | sky130_fd_sc_hdll__buf_8, 7.61 % |
| hd | tt_025C_1v80 | inv_2, buf_8 | 2068 | 6.37 % | sky130_fd_sc_hd__inv_2, 6.77 % |

Both libraries pass every arcs item of the same run at the grid and between-point checks.
