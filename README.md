# quiet-line

quiet-line predicts crosstalk delay, slew and glitch tables for capacitively coupled RC buses driven by sky130_fd_sc_hdll cells and their sky130_fd_sc_hd twins. The closed-form analysis of the coupled RC lines paper is the prior, a scikit-learn regression corrects it with the project's own ngspice runs, and the results reach OpenSTA as Liberty, SPEF and SDF. Every number in the written models comes from ngspice runs of the kits' extracted cell netlists on this machine. No table is copied from a shipped library.

The first release holds the method's base. It has the job pool that runs and caches ngspice decks, the kit reader, NLDM driver libraries of the six twin pairs (inv_2, nand3_1, a22oi_1, mux2_1, clkbuf_4 and buf_8) and of the two-input gates nand2_1 and nor2_1 at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, signed off by `signoff run`, the wire model of met1 from the project's own Magic layouts, the reduced drivers played back in ngspice, the bus deck templates, the lumped-ladder study that fixes the ladder size of every production deck, the analytic core with its idealised checks, the surrogate that writes crosstalk arrival, slew and glitch tables, their unseen-point check, the SPEF and SDF writers read by OpenSTA with Yosys mapping onto the written libraries, and whole paths timed by OpenSTA against direct runs. What is not built or not met is listed in `signoff/pending`.

## Setting up and running

Two commands set up a fresh machine and run the project from a clone. Both create the virtual environment `.venv` on their first run, install the Python packages into it at the versions that `constraints.txt` pins, and put the clone on its path, so that `.venv/bin/python -m quietline` runs from any folder.

| command | what it does |
|---|---|
| `make models` | runs `python -m quietline models` on its defaults into `build/` |
| `make test` | runs the unit tests, builds the fixed CI sample and runs `signoff run` on every configuration in `signoff/` |

The CI sample, which runs the steps of `make models` with the buf_8 pair alone at ss_n40C_1v44 and ff_100C_1v95 and with the surrogate, unseen-point check, writers and timed paths of the buf_8 pair alone, took 3253 s on 2 cores with an empty cache in the CI run of 4a3beff, and all of CI 3716 s, past its 60-minute limit. `doc/budget.rst` gives the time of each step. `.ci/run` runs `make test` on a clean clone with an empty home folder, then prints `signoff/pending` and the wall time of each step.

Each ngspice run is single-threaded, and the pool runs one for every core that the process may use. `taskset -c 0,1 make models` therefore runs two at a time, and `make models WORKERS=4` or `--workers 4` sets another count.

`make models` runs every step to its end, even where a step's results disagree with `signoff/pending`, and judges the list once, after the last output is written. It then fails with the rows to add to the list or remove from it.

| make target | what it does |
|---|---|
| `make unit` | the unit tests alone (`pytest -q tests`) |
| `make sample` | the CI sample alone |
| `make signoff` | `signoff run` on every configuration directly under `signoff/` |
| `make signoff-models` | `signoff run` on every configuration under `signoff/models/`, which judges the libraries of `make models` at ss_n40C_1v44 and ff_100C_1v95, then `python -m quietline kit-median --models`; never run by CI |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/`, the cache of simulated decks with it |
| `make constraints` | writes `constraints.txt` again from the newest releases that `pyproject.toml` allows |
| `make benchmark` | the surrogate of the buf_8 pair against bilinear tables of an 8 by 8 grid of direct runs, at the same held-out points; never run by CI |

## Command line

The steps also run one by one as `.venv/bin/python -m quietline COMMAND`, from any folder.

| how a command ends | status | what it prints last |
|---|---|---|
| it passed | 0 | nothing further |
| a step failed | 1 | the line `quietline: message`, with indented lines where the message needs them |
| a wrong argument | 2 | one line |
| Ctrl-C or SIGINT | 130 | the line `quietline: interrupted` |
| SIGTERM | 143 | the line `quietline: terminated` |

The indented lines of a failure are the ngspice lines of a failed run with the cause first and the path of its log, the misses of a check, or the rows of `signoff/pending` to add or remove. On either signal the command ends every ngspice run it started, each of which runs in its own process group.

| command | what it runs |
|---|---|
| `models` | extraction and NLDM characterisation of the six twin pairs and the two-input gates in hdll and hd at every corner, then the wire model, the reduced drivers, the ladder study, the idealised checks, the drawn three-wire bus, the surrogate tables of all six pairs with their unseen-point check, the writers and tool runs, and the timed paths |
| `sample` | the fixed CI sample, which runs the same steps as `models` with every cell at tt_025C_1v80, the buf_8 pair alone at ss_n40C_1v44 and ff_100C_1v95, and the surrogate tables, unseen-point check, writers and timed paths of the buf_8 pair alone |
| `drivers --kit KIT --cell CELL` | characterises the named cells and merges them into the kit's library at each named corner |
| `layouts` | draws the three-wire met1 layouts into `layouts/` with Magic |
| `wires` | extracts the layouts with Magic and builds the wire model into `build/wires/` |
| `reduction` | the reduced drivers of every cell in `build/lib`, played back in ngspice |
| `ladder` | the lumped-ladder study on the reduced drivers and the wire model |
| `kit-median` | the kit median error of each cell at each corner from the reports of the last `signoff run` of the CI sample's configurations, or with `--models` of the full build's corner configurations |
| `idealised` | the moment and exact-peak checks of the analytic core, and its report |
| `steps` | the convergence study of the production decks' step rule |
| `alignment` | the sweep of two lines of the hd buf_8 ring with the NLDM alignment and the alignment transient |
| `benchmark` | the surrogate's tables of the buf_8 pair against bilinear tables of an 8 by 8 grid of direct runs |
| `writers` | the example buses' Verilog, SPEF and SDF read by OpenSTA, and the designs mapped by Yosys |
| `paths` | the writers, then OpenSTA's paths against direct ngspice runs |
| `surrogate` | the arrival, slew and glitch tables of the named twin pairs, buf_8 by default |
| `verify` | the unseen-point check of the named twin pairs' tables, buf_8 by default |

| option | commands | meaning |
|---|---|---|
| `--build DIR` | all | the build folder, `build` in the working folder by default |
| `--workers N` | all | ngspice runs at once, 1 or more, and one a usable core by default |
| `--kit KIT` | `models`, `sample`, `drivers` | hd or hdll, repeated for both, with both by default and one required by `drivers` |
| `--cell CELL` | `drivers`, `surrogate`, `verify`, `writers`, `paths` | a cell with or without its kit prefix for `drivers`, a twin pair's name for the others, repeated for more |
| `--keep-netlists` | `models`, `sample`, `drivers` | characterises the netlists already in `build/extracted` |
| `--corner CORNER` | `drivers` | tt_025C_1v80, ss_n40C_1v44 or ff_100C_1v95, repeated for more, with tt_025C_1v80 by default |
| `--models` | `kit-median` | reads the reports of `signoff/models/` instead of the CI sample's |
| `--check WHICH` | `idealised` | all, moments or peaks |

`models`, `sample`, `drivers`, `layouts`, `wires`, `reduction`, `steps`, `surrogate`, `verify`, `writers` and `paths` read the kits, so they check `PDK_ROOT` before their first step. `models` and `sample` write each library from their own cells only. `drivers` keeps the cells that earlier runs left in `build/lib/KIT/CORNER/` and names them in its log. A cell named with another kit's prefix is refused, and so is a corner that the kits do not ship, in one line. The first corner of a command extracts the netlists, and its other corners characterise the same files. With `--kit`, `models` and `sample` characterise the libraries alone and say so. They leave out the wire model, the reduced drivers, the ladder study, the idealised checks, the drawn bus, the surrogate tables, the unseen-point check, the writers and the timed paths, which read both kits or none. With `--keep-netlists` each kept netlist is compared with a fresh extraction, and one that differs is named in the log and characterised as it is.

Every output goes under `--build`. The clone itself is read for `signoff/` (the configurations, the cell order and the pending list), `layouts/`, `tcl/` and `verilog/`, whatever the working folder. `kit-median` reads the reports that `signoff run` wrote under the clone's own `build/signoff/`, since signoff writes there.

Each step writes its outputs under their names with `.partial` added and renames them when it passes. It removes its earlier outputs when it starts, so a step that fails leaves nothing that a later step could read as current, and its staged files stay behind for inspection.

## Tools

The project needs these tools on the PATH, where the machine installs them. CI installs none of them, so that no other ngspice or Yosys can come first on the PATH.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | cell extraction (`signoff extract`) and the project's sign-off (`signoff run`) |
| OpenSTA (`sta`), Yosys | run by `signoff run`, and by the project's own Tcl scripts under `tcl/` |
| Magic | the wire layouts and their extraction |
| Python 3.11 | the package `quietline` |

`signoff` is the project's sign-off. A configuration is signed off only when the last line of its `signoff run` is `SIGNOFF PASS`.

The kits are read from `$PDK_ROOT`, which holds sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll.

The virtual environment holds the packages that `pyproject.toml` names, from PyPI. They are numpy, scipy, scikit-learn, joblib, matplotlib, liberty-parser, sympy and pytest, at the versions of `constraints.txt`, because a Gaussian-process fit can change with them. `make constraints` writes that file from a fresh environment and says so in its first line. CI installs make, rsync and patch from Debian where they are missing.

## Sign-off

`signoff run signoff/hdll.toml` and `signoff run signoff/hd.toml` judge the written libraries against fresh ngspice runs of the cells, which signoff extracts from the kit layouts itself. Each configuration includes its locked limits file, `signoff/hdll.limits.toml` or `signoff/hd.limits.toml`, which lists the cells and the corner. The other corners have configurations of their own, because signoff judges every cell of a configuration at each of its corners.

| configuration | locked limits file | cells | corners | run by |
|---|---|---|---|---|
| `signoff/hdll.toml`, `signoff/hd.toml` | `signoff/KIT.limits.toml` | every cell | tt_025C_1v80 | `make signoff`, CI |
| `signoff/hdll_corners.toml`, `signoff/hd_corners.toml` | `signoff/KIT_corners.limits.toml` | buf_8 | ss_n40C_1v44, ff_100C_1v95 | `make signoff`, CI |
| `signoff/models/hdll_all_corners.toml`, `signoff/models/hd_all_corners.toml` | `signoff/models/KIT_all_corners.limits.toml` | every cell | ss_n40C_1v44, ff_100C_1v95 | `make signoff-models` after `make models` |

The full build's configurations have names of their own, so that their reports under `build/signoff/NAME/` and their rows on `signoff/pending` never mix with the sample's (DR-38 in `doc/design_review.rst`). The sample and the full build write the same library files, so a tree holds the corner libraries of whichever ran last.

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | signed off, and the only line that is |
| `SIGNOFF OPEN` | everything that failed stands in `signoff/pending` |

Each configuration plants its own faults in a copy of the project and its build, and each must fail the check it targets. `DEVELOPERS.md` says how a fault is planted.

| fault | configuration | patch or script | what must fail |
|---|---|---|---|
| `buf8_long_nmos` | `signoff/hdll.toml` | doubles the NMOS channel length in the build's netlist of hdll buf_8 | signoff's arcs |
| `mode_swap` | `signoff/hdll.toml` | swaps in-phase and out-phase in `quietline.lines.modes` | the moment check |
| `drop_2c` | `signoff/hdll.toml` | drops the 2 c_c of the infinite bus in `quietline.lines.analytic` | the exact-peak check |
| `coupling_1000` | `signoff/hd.toml` | scales the SPEF writer's coupling capacitance by 1000 | the SPEF paths against the grounded direct runs |
| `sdf_min_max` | `signoff/hd.toml` | exchanges min and max in every SDF triple | the writer's own test of a written SDF timed by OpenSTA, while no example bus has an SDF |

### The pending list

`signoff/pending` is the one list of unmet items and of parts not built yet. No release is made while it holds a row. Its rows take these forms.

| key | what the row stands for | chapter |
|---|---|---|
| `quietline:corners:CORNER` | a corner at which the libraries are not characterised yet | `doc/adding_a_pair_or_corner.rst` |
| `quietline:reduction:KIT/CELL/EDGE` | a reduced driver left out after its playback missed, with its error | `doc/drivers.rst` |
| `quietline:tables:KIT/CELL/TOPOLOGY/OUTPUT` | a table left out by the unseen-point check, with its error | `doc/surrogate_and_verification.rst` |
| `quietline:sdf:KIT/BUS` | an SDF not written because a table it needs was left out | `doc/writers_and_paths.rst` |
| `quietline:mapping:KIT/DESIGN` | a design that Yosys cannot map onto the written libraries | `doc/writers_and_paths.rst` |
| `quietline:review:DR-N` | a design review finding whose part is not built yet | `doc/design_review.rst` |
| `NAME:liberty:CELL/CORNER/present` | a cell that the locked limits list and the library leaves out, with its measured error, where NAME is a configuration of the kit | `doc/drivers.rst` |
| `NAME:liberty:CORNER/present` | a corner whose library is not written, with its measured error | `doc/adding_a_pair_or_corner.rst` |

The list holds no accuracy gate. A unit test reads it and fails on a row of signoff's arcs or reference check, since a missed cell is left out of the Liberty and listed as present instead. It also fails on a row of the project's own gates with a measured miss, and on a "not built yet" row of a part that has code.

## Layout of the repository

The package `quietline` is laid out by stage, one subpackage a stage of the method, in the order of the table below. A stage imports only from the stages listed before it, and `tests/test_layers.py` fails on an import loop or on an import from a later stage. `DEVELOPERS.md` gives the rules for a change.

| stage | modules |
|---|---|
| `quietline/simulation/` | ngspice runs through the job pool and its cache (`pool`), their process groups (`processes`), the kit reader (`kit`), the build layout object `BuildLayout` (`layout`), staged step outputs (`outputs`) and the deck templates in `decks/` |
| `quietline/lines/` | the analytic core (`analytic`), the modes (`modes`), the ladder decks (`ladder_decks`), the ladder size (`ladder_size`), the window rules (`windows`), the wire model (`wires`), the lumped-ladder study (`ladder_study`) and the idealised checks (`idealised`) |
| `quietline/library/` | Liberty reading and writing (`liberty_reader`, `liberty_writer`), Liberty functions (`logic`), characterisation (`drivers`), the reduced drivers (`reduction`), the kit median (`reference`) and the twin pairs' length axes (`length_axes`) |
| `quietline/crosstalk/` | the production decks and their alignment (`production`), the step study (`convergence`), the alignment sweep (`alignment_sweep`), the surrogate (`surrogate`), the tables (`tables`), the unseen-point check (`verify`) and the benchmark against a grid (`benchmark`) |
| `quietline/export/` | the example buses (`example_buses`), the SPEF and SDF writers (`spef`, `sdf`), the writers' step (`writers`), the OpenSTA and Yosys runs (`tools`) and the timed paths (`timed_paths`) |

`quietline/pending.py`, the check of the pending list, and the command line `quietline/__main__.py` stand beside the stages.

| path | contents |
|---|---|
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `constraints.txt` | the pinned versions of the Python packages, written by `make constraints` |
| `layouts/` | the generated Magic layouts of the wire model |
| `tcl/` | the Magic scripts that draw and extract the layouts, and the Yosys and OpenSTA scripts |
| `verilog/` | the designs that Yosys maps onto the written libraries |
| `tests/` | unit tests in the folders of the stages, the fault patches and scripts in `tests/faults/`, and the project's own test inputs in `tests/cases/` |
| `doc/` | the reference chapters of the method, the design-review table and the CI budget |
| `DEVELOPERS.md` | the guide for a change to the project |
| `reports/` | short reports of measured figures, each naming the run that made it |
| `build/` | everything generated, never committed |

## Outputs

Every output of a command goes under `build/`, or under the folder that `--build` names. signoff writes its own reports under the clone's `build/signoff/` in either case.

| file | contents |
|---|---|
| `build/extracted/CELL.spice` | the extracted cell netlists that every deck inlines |
| `build/lib/KIT/CORNER.lib` | NLDM Liberty of the characterised cells |
| `build/lib/KIT/CORNER.json` | refinement rounds, decks, ngspice runs, grid size and wall time of each cell |
| `build/lib/KIT/CORNER/CELL.json` | the tables of one characterised cell and the hash of the netlist it was made from |
| `build/wires/model.json` | the per-micron values of the wire model at each spacing |
| `build/wires/report.md` | the wire model, its checks and the length axis of each twin pair |
| `build/wires/drawn_bus.md` | the drawn three-wire bus beside the equal bus |
| `build/reduction/drivers.json` | the kept reduced drivers and the receivers' pin capacitances |
| `build/reduction/report.md` | every cell and edge with its fit, playback errors, kit ratio, R_T and C_T |
| `build/reports/kit_median.md` | the kit median error of each cell at each corner of the CI sample's configurations, from `python -m quietline kit-median` |
| `build/reports/kit_median_models.md` | the same of the full build's corner configurations, from `python -m quietline kit-median --models` |
| `build/ladder/production_n` | the ladder size N of every production deck |
| `build/ladder/report.md` | the paper's six tables on both ladders, and the production-range errors of each candidate N |
| `build/ladder/errors.json` | the worst errors of each candidate N |
| `build/idealised/report.md` | the idealised checks and the reported figures |
| `build/steps/report.md` | the convergence study of the step rule, from `python -m quietline steps` |
| `build/alignment/report.md` | the alignment sweep, from `python -m quietline alignment` |
| `build/tables/KIT/CELL/TOPOLOGY.QUANTITY.json` | the arrival, slew and glitch tables of one cell and topology, those that missed the unseen-point check or were uncertain left out |
| `build/surrogate/summary.json` | the samples, rounds, final ratios, inputs chosen, deviation ratios at the nodes, flagged windows, skews, order breaks and second simulation of each cell |
| `build/surrogate/report.md` | the report of the surrogate step |
| `build/surrogate/tables/KIT/CELL/` | every table of the fit, before the unseen-point check |
| `build/verify/result.json` | every held-out point with its table value, direct value and error |
| `build/verify/report.md` | the histograms, the worst point of every table and the twin ordering |
| `build/verify/histograms.png` | the histograms drawn |
| `build/benchmark/` | the benchmark's grid runs, its result and report, from `make benchmark` |
| `build/writers/KIT/BUS/` | the Verilog, SPEF and SDF of each example bus |
| `build/writers/report.md` | the buses and designs with OpenSTA's path delays |
| `build/paths/report.md` | every timed path against its direct run, and the grounding gap |
| `build/cache/` | measured values of every passing run with the record of the run that made it, keyed by deck, models, simulator and the convergence check's settings |
| `build/runs/workerN/` | the decks, Magic scripts and logs of the last runs of each worker |
| `build/signoff/NAME/` | signoff's report and logs of the last `signoff run` of each configuration |

A damaged cache entry is named in the log, moved aside as `KEY.json.damaged` and simulated again.

## Reference chapters

The method is described stage by stage in `doc/`.

| chapter | contents |
|---|---|
| `doc/decks_and_windows.rst` | the bus topologies, the ladder forms, ideal-source and production decks, the ten event windows, aggressor alignment, the step rule and the measurements |
| `doc/wire_model.rst` | the met1 layouts, their extraction, the interpolation and its checks, and the length axes |
| `doc/drivers.rst` | NLDM characterisation, the reduced drivers and their playback, and the kit median |
| `doc/ladder_study_and_idealised_checks.rst` | the lumped-ladder study, the production N, the analytic core and its idealised checks |
| `doc/surrogate_and_verification.rst` | the surrogate's prior and sampling, the table files and fit ids, and the unseen-point check |
| `doc/writers_and_paths.rst` | the example buses, SPEF and SDF, the OpenSTA and Yosys runs, and the timed paths |
| `doc/adding_a_pair_or_corner.rst` | what a new twin pair or corner needs at each stage |
| `doc/design_review.rst` | every finding of the design reviews with the test or run that covers it and its state |
| `doc/budget.rst` | the CI budget and the runs that measured it |

## References

| short name | document |
|---|---|
| the coupled RC lines paper | Delay and Noise Formulas for Capacitively Coupled Distributed RC Lines (conference paper) |
| the noise control dissertation | Design tradeoffs for noise control in signal integrity of MOS-based systems (dissertation) |

Both are OCR copies of printed originals, so every equation used here was derived again and checked against an independent calculation.
