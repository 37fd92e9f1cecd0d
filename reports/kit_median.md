# Kit median error of the driver libraries

Written by `python -m quietline kit-median` (quietline/reference.py) from the reports that `signoff run` wrote in the run `make test` at 45ec154 on 2026-12-20.

signoff's reference check compares every delay and slew entry of the project's tables with the kit's own tables at tt_025C_1v80, and bounds the median error of each library at 10 % for netlists extracted with parasitics. The library's figure and verdict are signoff's. The median of each cell is taken here from the entries signoff lists in its reference table.

| configuration | cell | entries | median error |
|---|---|---|---|
| hdll | sky130_fd_sc_hdll__a22oi_1 | 1976 | 4.69 % |
| hdll | sky130_fd_sc_hdll__buf_8 | 352 | 7.61 % |
| hdll | sky130_fd_sc_hdll__clkbuf_4 | 440 | 5.19 % |
| hdll | sky130_fd_sc_hdll__inv_2 | 952 | 5.19 % |
| hdll | sky130_fd_sc_hdll__mux2_1 | 1412 | 7.67 % |
| hdll | sky130_fd_sc_hdll__nand3_1 | 1532 | 8.66 % |
| hd | sky130_fd_sc_hd__a22oi_1 | 1940 | 3.36 % |
| hd | sky130_fd_sc_hd__buf_8 | 988 | 6.04 % |
| hd | sky130_fd_sc_hd__clkbuf_4 | 396 | 5.30 % |
| hd | sky130_fd_sc_hd__inv_2 | 1080 | 6.77 % |
| hd | sky130_fd_sc_hd__mux2_1 | 1440 | 7.59 % |
| hd | sky130_fd_sc_hd__nand3_1 | 1628 | 9.21 % |

| configuration | entries | library median | signoff's verdict |
|---|---|---|---|
| hdll | 6664 | 6.52 % | pass |
| hd | 7472 | 6.27 % | pass |
