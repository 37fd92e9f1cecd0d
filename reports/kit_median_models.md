# Kit median error of the driver libraries

Written by `python -m quietline kit-median --models` (quietline/library/reference.py) from the reports that `signoff run` wrote in the run `make signoff-models` at d7cd768 on 2026-12-21, for the configurations hdll_all_corners, hd_all_corners.

signoff's reference check compares every delay and slew entry of the project's tables with the kit's own tables at the same corner (ss_n40C_1v44, ff_100C_1v95), and bounds the median error of each library at 10 % for netlists extracted with parasitics. The library's figure and verdict are signoff's. The median of each cell is taken here from the entries signoff lists in its reference table of that corner.

| configuration | corner | cell | entries | median error |
|---|---|---|---|---|
| hdll_all_corners | ss_n40C_1v44 | sky130_fd_sc_hdll__clkbuf_4 | 612 | 5.88 % |
| hdll_all_corners | ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 440 | 8.05 % |
| hdll_all_corners | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 440 | 5.61 % |
| hd_all_corners | ss_n40C_1v44 | sky130_fd_sc_hd__a22oi_1 | 2184 | 8.54 % |
| hd_all_corners | ss_n40C_1v44 | sky130_fd_sc_hd__clkbuf_4 | 396 | 9.75 % |
| hd_all_corners | ss_n40C_1v44 | sky130_fd_sc_hd__nand3_1 | 1716 | 8.95 % |
| hd_all_corners | ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | 1120 | 9.27 % |
| hd_all_corners | ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 396 | 8.54 % |

| configuration | corner | entries | library median | signoff's verdict |
|---|---|---|---|---|
| hdll_all_corners | ss_n40C_1v44 | 612 | 5.88 % | pass |
| hdll_all_corners | ff_100C_1v95 | 880 | 6.46 % | pass |
| hd_all_corners | ss_n40C_1v44 | 4296 | 8.83 % | pass |
| hd_all_corners | ff_100C_1v95 | 1516 | 9.11 % | pass |
