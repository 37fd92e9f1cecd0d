# quiet-line

quiet-line predicts crosstalk delay, slew and glitch tables for capacitively coupled RC buses driven by sky130_fd_sc_hdll cells and their sky130_fd_sc_hd twins. The closed-form analysis of the coupled RC lines paper is the prior, a scikit-learn regression corrects it with the project's own ngspice runs, and the results reach OpenSTA as Liberty, SPEF and SDF. Every number in the written models comes from ngspice runs of the kits' extracted cell netlists on this machine. No table is copied from a shipped library.

The first release holds the method's base: the job pool that runs and caches ngspice decks, the kit reader, and NLDM driver libraries of the inv_2 and buf_8 twin pairs at tt_025C_1v80, signed off by `signoff run`. The steps that are not built yet are listed in `signoff/pending`.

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

## Layout of the repository

| path | contents |
|---|---|
| `quietline/` | the package: `pool`, `kit`, `logic`, `drivers`, `liberty` and the deck templates in `decks/` |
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
| `build/cache/` | measured values of every passing run, keyed by deck, models and simulator |
| `build/runs/workerN/` | the decks and logs of the last runs of each worker |
