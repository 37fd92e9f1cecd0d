# Writers and tool runs

Written by `python -m quietline` (quietline/writers.py) in the run `python -m quietline sample` at b4e315a on 2026-12-20.

Each example bus is a Verilog netlist of drivers, wires and inv_2 receivers at a point between table nodes. Its SPEF holds the production ladder of every line with its coupling, and its SDF the (min:typ:max) triples of the victim lines from the in-phase, slower quiet and out-phase tables. OpenSTA reads the Liberty, Verilog and SPEF, and the SDF where one is written, and every warning or error line fails the run. Path delays are OpenSTA's arrival at the receiver's output in ns.

| kit | bus | eta | length um | victims | SPEF max | SPEF min | SDF max | SDF min |
|---|---|---|---|---|---|---|---|---|
| hdll | bus_two_buf_8_193um | 0.98374 | 192.932 | 1, 2 | 0.2050 | 0.1489 | not written | not written |
| hdll | bus_two_buf_8_1010um | 0.98374 | 1009.61 | 1, 2 | 0.3115 | 0.2764 | not written | not written |
| hdll | bus_three_buf_8_193um | 3.13228 | 192.932 | 2 | 0.2098 | 0.1561 | not written | not written |
| hdll | bus_three_buf_8_1010um | 3.13228 | 1009.61 | 2 | 0.3389 | 0.3095 | not written | not written |
| hd | bus_two_buf_8_193um | 0.98374 | 192.932 | 1, 2 | 0.1942 | 0.1461 | 0.2032 | 0.1342 |
| hd | bus_two_buf_8_1010um | 0.98374 | 1009.61 | 1, 2 | 0.2954 | 0.2660 | 0.3656 | 0.2039 |
| hd | bus_three_buf_8_193um | 3.13228 | 192.932 | 2 | 0.1988 | 0.1528 | not written | not written |
| hd | bus_three_buf_8_1010um | 3.13228 | 1009.61 | 2 | 0.3207 | 0.2977 | not written | not written |

## SDF not written

- hdll bus_two_buf_8_193um: no table value of delay.out_phase.rise.wire; a table left out by the unseen-point check is never written to the SDF
- hdll bus_two_buf_8_1010um: no table value of delay.out_phase.rise.wire; a table left out by the unseen-point check is never written to the SDF
- hdll bus_three_buf_8_193um: no table value of delay.out_phase.rise.wire; a table left out by the unseen-point check is never written to the SDF
- hdll bus_three_buf_8_1010um: no table value of delay.out_phase.rise.wire; a table left out by the unseen-point check is never written to the SDF
- hd bus_three_buf_8_193um: no table value of delay.out_phase.rise.wire; a table left out by the unseen-point check is never written to the SDF
- hd bus_three_buf_8_1010um: no table value of delay.out_phase.rise.wire; a table left out by the unseen-point check is never written to the SDF

## Yosys

Each design is mapped onto each written library with `abc -liberty` and timed by OpenSTA.

| kit | design | outcome |
|---|---|---|
| hdll | adder4 | not mapped: ERROR: ABC failed with status 6 |
| hdll | inverters | max arrival 0.0539 ns, min arrival 0.0293 ns |
| hd | adder4 | not mapped: ERROR: ABC failed with status 6 |
| hd | inverters | max arrival 0.0546 ns, min arrival 0.0324 ns |
