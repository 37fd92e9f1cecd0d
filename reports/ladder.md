# Lumped-ladder study

Written by `python -m quietline` (quietline/ladder.py) in the run `python -m quietline sample` at fac03f3 on 2026-12-19.

Every figure below comes from ideal-source ngspice transients of N-step T-ladders with R = 1 kOhm,
C = 1 pF and steps at t = 0, observed at the victim's far end. A dash marks an entry whose exact
delay is zero: an exact initial jump of half the step or more, or an N = 40 delay under 0.002 RC.

## Table 1: opposite direction, in-phase drive

Delay error in % against N = 10, ours and the paper's, and N = 10 against N = 40.

| n | eta | N=1 | N=2 | N=3 | N=5 | paper N=1 | paper N=2 | paper N=3 | paper N=5 | N=10 vs N=40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 8.5 | 1.0 | 0.3 | 0.1 | 8.9 | 1.0 | 0.3 | 0.1 | 0.0 |
| 1 | 0.1 | 8.5 | 1.8 | 0.6 | 0.2 | 13.2 | 1.1 | 0.3 | 0.1 | 0.0 |
| 1 | 0.4 | 6.9 | 4.8 | 2.2 | 0.6 | 33.0 | 2.5 | 0.6 | 0.1 | 0.2 |
| 1 | 1 | -4.8 | 7.3 | 6.0 | 1.9 | - | - | - | - | 0.6 |
| 1 | 4 | - | - | - | - | - | - | - | - | - |
| 2 | 0.01 | 8.5 | 1.1 | 0.3 | 0.1 | 9.4 | 1.0 | 0.3 | 0.1 | 0.0 |
| 2 | 0.1 | 8.4 | 2.6 | 1.0 | 0.3 | 19.0 | 1.4 | 0.3 | 0.1 | 0.1 |
| 2 | 0.4 | 3.4 | 8.0 | 4.2 | 1.2 | 73.6 | 7.1 | 1.6 | 0.4 | 0.4 |
| 2 | 1 | -40.6 | -3.0 | 7.3 | 4.0 | - | - | - | - | 1.3 |
| 2 | 4 | - | - | - | - | - | - | - | - | - |

## Table 2: opposite direction, out-phase drive

Delay error in % against N = 10, ours and the paper's, and N = 10 against N = 40.

| n | eta | N=1 | N=2 | N=3 | N=5 | paper N=1 | paper N=2 | paper N=3 | paper N=5 | N=10 vs N=40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 8.5 | 0.9 | 0.2 | 0.1 | 8.3 | 1.4 | 0.8 | 0.1 | 0.0 |
| 1 | 0.1 | 8.2 | 0.4 | 0.0 | -0.0 | 5.5 | 1.0 | 0.4 | 0.4 | -0.0 |
| 1 | 0.4 | 7.4 | -0.4 | -0.3 | -0.1 | 2.1 | 1.7 | 0.6 | 0.2 | -0.0 |
| 1 | 1 | 6.4 | -0.8 | -0.5 | -0.2 | 1.0 | 1.9 | 0.8 | 0.2 | -0.1 |
| 1 | 4 | 5.1 | -1.3 | -0.7 | -0.2 | 2.4 | 3.0 | 1.3 | 0.4 | -0.1 |
| 2 | 0.01 | 8.4 | 0.8 | 0.2 | 0.0 | 7.0 | 0.5 | -0.9 | -0.9 | 0.0 |
| 2 | 0.1 | 7.1 | -0.1 | -0.2 | -0.1 | 4.5 | 1.6 | 0.9 | 0.3 | -0.0 |
| 2 | 0.4 | 1.4 | -1.3 | -0.6 | -0.2 | 3.7 | 1.7 | 0.6 | 0.0 | -0.1 |
| 2 | 1 | -1.7 | -1.6 | -0.8 | -0.2 | 4.9 | 1.8 | 0.7 | 0.2 | -0.1 |
| 2 | 4 | -1.1 | -1.6 | -0.8 | -0.3 | 5.0 | 1.2 | 0.4 | 0.1 | -0.1 |

## Table 3: opposite direction, quiet drive

Delay error in % against N = 10, ours and the paper's, and N = 10 against N = 40.

| n | eta | N=1 | N=2 | N=3 | N=5 | paper N=1 | paper N=2 | paper N=3 | paper N=5 | N=10 vs N=40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.3 | 0.9 | 0.1 | 0.0 | 0.0 |
| 1 | 0.1 | 8.7 | 1.1 | 0.3 | 0.1 | 8.4 | 0.9 | 0.3 | 0.1 | 0.0 |
| 1 | 0.4 | 11.1 | 2.1 | 0.7 | 0.2 | 6.0 | 0.7 | 0.1 | 0.0 | 0.1 |
| 1 | 1 | 17.6 | 4.8 | 1.8 | 0.5 | 0.5 | 0.1 | -0.1 | 0.0 | 0.1 |
| 1 | 4 | 41.8 | 12.3 | 4.3 | 1.2 | -15.6 | -1.9 | -0.3 | 0.0 | 0.4 |
| 2 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.3 | 0.9 | 0.1 | 0.0 | 0.0 |
| 2 | 0.1 | 8.9 | 1.1 | 0.3 | 0.1 | 7.9 | 0.8 | 0.2 | 0.0 | 0.0 |
| 2 | 0.4 | 12.7 | 2.5 | 0.9 | 0.2 | 5.5 | 0.6 | 0.2 | 0.0 | 0.1 |
| 2 | 1 | 20.7 | 4.8 | 1.8 | 0.5 | 2.1 | 0.6 | 0.2 | 0.0 | 0.1 |
| 2 | 4 | 36.9 | 7.0 | 2.7 | 0.7 | -0.4 | 1.8 | 0.8 | 0.2 | 0.2 |

## Table 4: same direction, in-phase drive

Delay error in % against N = 10, ours and the paper's, and N = 10 against N = 40.

| n | eta | N=1 | N=2 | N=3 | N=5 | paper N=1 | paper N=2 | paper N=3 | paper N=5 | N=10 vs N=40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 1 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 1 | 0.4 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 1 | 1 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 1 | 4 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 2 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 2 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 2 | 0.4 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 2 | 1 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 2 | 4 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |

## Table 5: same direction, out-phase drive

Delay error in % against N = 10, ours and the paper's, and N = 10 against N = 40.

| n | eta | N=1 | N=2 | N=3 | N=5 | paper N=1 | paper N=2 | paper N=3 | paper N=5 | N=10 vs N=40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.6 | 1.6 | 0.0 | 0.0 | 0.0 |
| 1 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 8.2 | 0.5 | 0.2 | -0.4 | 0.0 |
| 1 | 0.4 | 8.5 | 0.9 | 0.3 | 0.1 | 8.4 | 0.7 | 0.1 | -0.2 | 0.0 |
| 1 | 1 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.8 | 0.1 | -0.1 | 0.0 |
| 1 | 4 | 8.5 | 0.9 | 0.3 | 0.1 | 8.5 | 0.9 | 0.3 | 0.1 | 0.0 |
| 2 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.8 | 1.7 | 1.3 | 0.0 | 0.0 |
| 2 | 0.1 | 8.1 | 0.8 | 0.2 | 0.0 | 8.4 | 1.4 | 0.5 | 0.6 | 0.0 |
| 2 | 0.4 | 5.1 | 0.1 | -0.1 | -0.0 | 5.0 | 0.2 | -0.1 | 0.1 | -0.0 |
| 2 | 1 | 1.9 | -0.5 | -0.3 | -0.1 | 1.9 | -0.5 | -0.3 | -0.1 | -0.0 |
| 2 | 4 | 1.0 | -0.6 | -0.3 | -0.1 | 1.0 | -0.6 | -0.3 | -0.1 | -0.0 |

## Table 6: same direction, quiet drive

Delay error in % against N = 10, ours and the paper's, and N = 10 against N = 40.

| n | eta | N=1 | N=2 | N=3 | N=5 | paper N=1 | paper N=2 | paper N=3 | paper N=5 | N=10 vs N=40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.6 | 1.1 | 0.3 | 0.2 | 0.0 |
| 1 | 0.1 | 8.6 | 1.0 | 0.3 | 0.1 | 8.6 | 1.0 | 0.3 | 0.1 | 0.0 |
| 1 | 0.4 | 9.4 | 1.4 | 0.5 | 0.1 | 0.4 | 1.3 | 0.4 | 0.0 | 0.0 |
| 1 | 1 | 11.6 | 2.6 | 1.0 | 0.3 | 11.6 | 2.6 | 1.0 | 0.3 | 0.1 |
| 1 | 4 | 20.3 | 8.1 | 4.0 | 1.3 | 20.3 | 8.1 | 4.0 | 1.3 | 0.4 |
| 2 | 0.01 | 8.5 | 0.9 | 0.3 | 0.1 | 8.6 | 1.0 | 0.3 | 0.2 | 0.0 |
| 2 | 0.1 | 8.6 | 1.0 | 0.3 | 0.1 | 8.6 | 1.0 | 0.2 | 0.1 | 0.0 |
| 2 | 0.4 | 10.1 | 1.6 | 0.5 | 0.1 | 10.1 | 1.6 | 0.6 | 0.1 | 0.0 |
| 2 | 1 | 14.2 | 3.2 | 1.2 | 0.3 | 14.2 | 3.3 | 1.2 | 0.3 | 0.1 |
| 2 | 4 | 29.1 | 7.7 | 3.0 | 0.8 | 29.1 | 7.7 | 3.0 | 0.8 | 0.2 |

## Production ladder size

The production range holds the paper's cases against N = 40, all three topologies with both drive
ends, eta 1, 4, 15.3 per neighbour, and these (R_T, C_T) pairs besides (0, 0):

| R_T | C_T | from |
|---|---|---|
| 0.2255 | 0.0511 | strongest driver, smallest receiver, 2000 um |
| 2.244 | 0.3435 | weakest driver, largest receiver, 2000 um |
| 2.255 | 0.511 | strongest driver, smallest receiver, 200 um |

R_drv spans 403 to 4007 Ohm and the receiver's C_in 4.70 to 5.08 fF.

| N | worst delay % | worst slew % | worst glitch mV | worst delay at | meets the bounds |
|---|---|---|---|---|---|
| 1 | 281.68 | 60.23 | 567.80 | three opposite-end in_phase eta 15.3 R_T 0.225468 C_T 0.051097 | no |
| 2 | 132.46 | 18.02 | 287.52 | three opposite-end in_phase eta 15.3 R_T 0.225468 C_T 0.051097 | no |
| 3 | 77.91 | 12.47 | 168.23 | three opposite-end in_phase eta 15.3 R_T 0.225468 C_T 0.051097 | no |
| 5 | 35.28 | 6.12 | 68.45 | three opposite-end in_phase eta 15.3 R_T 0.225468 C_T 0.051097 | no |
| 10 | 8.20 | 2.58 | 11.05 | three opposite-end in_phase eta 15.3 R_T 0.225468 C_T 0.051097 | no |
| 20 | 1.24 | 0.64 | 4.14 | three opposite-end in_phase eta 15.3 R_T 0.225468 C_T 0.051097 | yes |

The production ladder size is N = 20: the smallest candidate under 4 % on delay and slew and 5 mV on glitch peaks.
## Notes

This section is written by hand from the tables above; the rest of the file is generated.

The paper prints its errors as the reference less the ladder, so a positive figure is a faster
ladder, and the tables here follow that sign. Same-direction drive (tables 4 to 6) agrees with the
paper: all 40 entries of table 4 are equal, table 5 lies within 1.0 point, and table 6 within 0.2
point but at n = 1, eta 0.4, N = 1, where the copy prints 0.4 against 9.4 here, most likely a
digit lost in the OCR.

Opposite drive (tables 1 to 3) does not agree, by up to 70 points at N = 1. A one-step T-ladder is
the same circuit for either drive end, so at N = 1 the two directions differ only in their N = 10
references, and ours lie within 1.3 % of N = 40. The difference is reported and not resolved.
The paper marks table 1 at eta 1 as not computable; here those entries are computed, because the
exact initial jump is below half the step (0.27 E for n = 1 and 0.40 E for n = 2) and the N = 40
delay is above 0.002 RC.
