# quiet-line

quiet-line predicts crosstalk delay, slew and glitch tables for capacitively coupled RC buses driven by sky130_fd_sc_hdll cells and their sky130_fd_sc_hd twins. The closed-form analysis of the coupled RC lines paper is the prior, a scikit-learn regression corrects it with the project's own ngspice runs, and the results reach OpenSTA as Liberty, SPEF and SDF. Every number in the written models comes from ngspice runs of the kits' extracted cell netlists on this machine. No table is copied from a shipped library.

The first release holds the method's base: the job pool that runs and caches ngspice decks, the kit reader, NLDM driver libraries of the inv_2 and buf_8 twin pairs at tt_025C_1v80 signed off by `signoff run`, the bus deck templates, and the lumped-ladder study that fixes the ladder size of every later deck. The steps that are not built yet are listed in `signoff/pending`.

## Setting up and running

Two commands set up a fresh machine and run the project from a clone.

| command | what it does |
|---|---|
| `make models` | creates `.venv`, installs the Python packages, and runs every built step on its defaults into `build/` |
| `make test` | creates `.venv` if needed, runs the unit tests, builds the fixed CI sample and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` runs the second command on a clean clone with an empty home folder, then prints `signoff/pending` and the wall time of each step.

## Tools

The project needs these tools on the PATH, where the machine installs them. CI installs none of them, so that no other ngspice or Yosys can come first on the PATH.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | cell extraction (`signoff extract`) and the project's sign-off (`signoff run`) |
| OpenSTA (`sta`), Yosys | read by `signoff run`, and later by the project's own Tcl |
| Magic | the wire model, once built |
| Python 3.11 | the package `quietline` |

The kits are read from `$PDK_ROOT`: sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll.

Python packages come from PyPI by name: numpy, scipy, scikit-learn, joblib, liberty-parser and pytest. All of them are served, so none is replaced.

## Sign-off

`signoff run signoff/hdll.toml` and `signoff run signoff/hd.toml` judge the written libraries against fresh ngspice runs of the cells, which signoff extracts from the kit layouts itself. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the one list of unmet items and of parts not built yet. No release is made while it holds a row.

## Bus decks

A bus is two lines, three lines with the victim in the middle, or a ring of four lines in which lines 1 and 3 carry the victim's drive and lines 2 and 4 the aggressors', the paper's infinite bus. Every line is an N-step T-ladder, R/(2N), a node with C/N to ground and Cc/N to the matching node of each neighbour, then R/(2N), and every line of a bus carries the same ground capacitance. Lines are driven at x = 0, or in the opposite-end variant the victim's lines are driven at x = l and observed at x = 0.

| variant | drivers | receivers | used by |
|---|---|---|---|
| ideal source | steps behind R_T R | C_T C | the ladder study and the idealised checks |
| production | the cell under study, from `build/extracted/` | the same kit's inv_2 with 5 fF on its output | the surrogate and the unseen-point check |

A production transient visits eight event windows, so that one run measures every mode and both edges. Aggressor inputs are shifted by the difference of the cell's rise and fall delays from its own tables, so that the driver outputs cross 50 % together. Each window lasts ten times an Elmore estimate of the out-phase delay, 2 ns at least, and ends with a settle probe. Far-end delays are taken at the last 50 % crossing; a second crossing and a 49 % to 51 % spread wider than 5 % or 2 ps are flagged.

The modes are defined once, in `quietline.modes`, as the aggressors' edge relative to the victim's.

## Lumped-ladder study

`python -m quietline ladder` recomputes the coupled RC lines paper's tables 1 to 6 (section 7) for N = 1, 2, 3 and 5 against N = 10, and prints them beside the paper's values with the N = 10 against N = 40 error. It then picks the production N, the smallest of 1, 2, 3, 5, 10 and 20 whose worst delay and slew error against N = 40 stays below 4 % and whose worst glitch error stays below 5 mV at 1.8 V, over the paper's cases and the production range. The range covers all three topologies with both drive ends, eta up to 15.3 per neighbour, and R_T and C_T from the strongest driver to the weakest over 200 um and 2000 um of met1. A delay whose exact value is zero does not count: one where an ideal source gives the observed end an initial jump of half the step or more, or whose N = 40 value is under 0.002 RC. A slew is left out on the same rule at a fifth of the step. `make models` and the CI sample run the study after the driver libraries, whose delay slopes and pin capacitances it reads.

## Analytic core and idealised checks

`quietline.analytic` holds the closed forms of the coupled RC lines paper, sections 3 to 5, derived afresh: the even and odd mode decomposition, the moments m0 and m1 of the victim for same-direction drive with R_T and C_T and for opposite drive, the single-pole Pade delay and 20 % to 80 % time with their flags, the exact opposite-drive peak noise, and the same-direction peak noise of equations 13 to 15. It takes the drive steps E1 and E2 as numbers and never reads `quietline.modes`.

`python -m quietline idealised` checks the core against N = 40 ideal-source decks. It fails when a check misses its bound.

| check | cases | bound | gated |
|---|---|---|---|
| moments m0 and m1, as integrals of (1 - v/E) and t (1 - v/E) | three topologies, three modes, eta 0.4, 1 and 4, both drive ends | 1 % | yes |
| exact opposite-drive peak | three topologies, eta 0.4, 1 and 4, opposite-end decks | 2 % or 0.005 E | yes |
| the paper's printed values, Pade delay and slope, same-direction peak formulas | as above | none | reported |

`--check moments` and `--check peaks` run one gated check alone; the faults `mode_swap` and `drop_2c` in `signoff/hdll.toml` use them.

## Layout of the repository

| path | contents |
|---|---|
| `quietline/` | the package: `pool`, `kit`, `logic`, `drivers`, `liberty`, `nldm`, `modes`, `bus`, `production`, `ladder`, `analytic` and the deck templates in `decks/` |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | unit tests, the fault scripts in `tests/faults/`, and test inputs |
| `doc/` | the design-review table and the CI budget |
| `reports/` | short reports of measured figures, each naming the run that made it |
| `build/` | everything generated, never committed |

## Outputs

| file | contents |
|---|---|
| `build/lib/KIT/CORNER.lib` | NLDM Liberty of the characterised cells |
| `build/lib/KIT/CORNER.json` | refinement rounds, decks and grid size of each cell |
| `build/extracted/CELL.spice` | the extracted cell netlists that every deck inlines |
| `build/ladder/production_n` | the ladder size N of every production deck |
| `build/ladder/report.md` | the paper's six tables recomputed, and the production-range errors of each candidate N |
| `build/cache/` | measured values of every passing run, keyed by deck, models and simulator |
| `build/runs/workerN/` | the decks and logs of the last runs of each worker |
