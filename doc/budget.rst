CI budget
=========

CI must finish within 60 minutes on 2 cores. The figures below are wall times printed by
``.ci/run`` itself, for a run under ``taskset -c 0,1`` on a clean clone of commit 56a0932 with an
empty cache and an empty home folder, on 2026-12-20, while other work ran on the machine's other
cores. The run ended with exit status 0.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - What it runs
   * - apt packages
     - 0 s
     - make, rsync and patch were already installed
   * - python environment
     - 40 s
     - a virtual environment with numpy, scipy, scikit-learn, joblib, liberty-parser, sympy and pytest
   * - unit tests
     - 58 s
     - 402 tests; the Liberty hand check, the production bus tests and their written-out deck, the
       opposite-end peaks, the end-loaded ladder, the DR-1 ring, the pool's real runs and the
       extraction of all twenty wire layouts call ngspice or Magic
   * - CI sample
     - 617 s
     - extraction and NLDM characterisation of inv_2 and buf_8 in both kits (about 275 s), the
       wire model (7 s), the lumped-ladder study on both ladder forms (282 s), the idealised
       checks (38 s) and the drawn three-wire bus (14 s)
   * - ``signoff run signoff/hd.toml``
     - 4 s
     - every check of the hd library
   * - ``signoff run signoff/hdll.toml``
     - 125 s
     - every check of the hdll library and its three faults
   * - all of CI
     - 844 s
     -

The run of 29b59ba before the wire model took 702 s in all, with 528 s for the CI sample, on an
otherwise idle machine. The ladder study runs the 24 decks of the end-loaded ladder besides the 42
of the T-ladder.

Each step against its line of the architecture's budget table: environment and unit tests took
98 s of 2 min, the NLDM of the four characterised cells about 275 s of the 20 min for twelve,
the wire model 7 s of 2 min, the ladder study and idealised checks 320 s of 5 min, and every
``signoff run`` with its faults 129 s of 6 min. The ladder study and idealised checks passed their
line by 20 s in this run, on a loaded machine. Together they took 282 s in the idle run of 29b59ba. The
reduced drivers, surrogate and writers are not built, so their lines were not measured.

Characterisation
----------------

A cell costs a handful of model loads, because one deck holds a whole slew sweep with one copy of
the cell for each load of a group. The corner's model section is expanded into plain includes,
which ngspice reads in under half a second where its ``.lib`` call into the combined model library
took about 7 s. The rounds, decks and times of each cell in the run of fac03f3:

.. list-table::
   :header-rows: 1

   * - Cell
     - Rounds
     - Decks
     - Final grid
     - Wall time
   * - sky130_fd_sc_hdll__inv_2
     - 3
     - 21
     - 14 x 17
     - 33 s
   * - sky130_fd_sc_hdll__buf_8
     - 2
     - 13
     - 8 x 11
     - 48 s
   * - sky130_fd_sc_hd__inv_2
     - 3
     - 22
     - 15 x 18
     - 35 s
   * - sky130_fd_sc_hd__buf_8
     - 3
     - 30
     - 13 x 19
     - 155 s

Lumped-ladder study
-------------------

The study runs 42 ideal-source decks of the T-ladder, one for each topology, drive end and ladder
size, with 60 cases each, and 24 small decks of the end-loaded ladder for the paper's tables. Its
cost lies in the T-ladder's N = 20 and N = 40 decks at eta 15.3, whose windows reach 1040 RC in the
ring. The maximum step is a ten-thousandth of the window, which is RC/5000 for the shortest
windows. On the shelf case (ring, quiet, eta 15.3, N = 40) the 50 % crossing moved by 0.04 %
between 5,000 and 20,000 steps a window with the trapezoidal rule, in a run of the three decks at
29b59ba on this machine. With Gear's method the first landing had measured 0.46 %.

Maximum time step
-----------------

The step of a driver deck is a thousandth of its window, and its loads are split into groups no
wider than a factor of 4, so that the smallest loads get short windows and fine steps. In the
runs behind the first landing's budget (b6bfa79), with one window for all loads of hd inv_2
(24 ns, a 24 ps step), the first deck's re-run at ``reltol=1e-4``
and half the step moved a 10.5 ps delay by 0.56 ps, past the 0.2 ps bound, and so failed.
