CI budget
=========

CI must finish within 60 minutes on 2 cores. The figures below are wall times printed by
``.ci/run`` itself, for a run under ``taskset -c 0,1`` on a clean clone of commit fac03f3 with an
empty cache, on 2026-12-19. The run ended with exit status 0.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - What it runs
   * - apt packages
     - 0 s
     - make, rsync and patch were already installed
   * - python environment
     - 36 s
     - a virtual environment with numpy, scipy, scikit-learn, joblib, liberty-parser, sympy and pytest
   * - unit tests
     - 26 s
     - 196 tests; the Liberty hand check, the production bus tests, the opposite-end peaks, the DR-1
       ring and the pool's real run call ngspice
   * - CI sample
     - 560 s
     - extraction and NLDM characterisation of inv_2 and buf_8 in both kits (about 280 s), the
       lumped-ladder study (251 s) and the idealised checks (28 s)
   * - ``signoff run signoff/hd.toml``
     - 6 s
     - every check of the hd library
   * - ``signoff run signoff/hdll.toml``
     - 115 s
     - every check of the hdll library and its three faults (110 s, most of it the rebuild of buf_8)
   * - all of CI
     - 743 s
     -

An earlier run of commit 7613200, before the ladder study and the idealised checks, took 464 s in
all, with 326 s for the driver libraries.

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
     - 38 s
   * - sky130_fd_sc_hdll__buf_8
     - 2
     - 13
     - 8 x 11
     - 55 s
   * - sky130_fd_sc_hd__inv_2
     - 3
     - 22
     - 15 x 18
     - 39 s
   * - sky130_fd_sc_hd__buf_8
     - 3
     - 30
     - 13 x 19
     - 145 s

Lumped-ladder study
-------------------

The study runs 42 ideal-source decks, one for each topology, drive end and ladder size, with 60
cases each. Its cost lies in the N = 20 and N = 40 decks at eta 15.3, whose windows reach 1040 RC
in the ring. The maximum step is a ten-thousandth of the window, which is
RC/5000 for the shortest windows. On the shelf case (ring, quiet, eta 15.3) the 50 % crossing moved
by 0.46 % between 20,000 and 5,000 steps a window, which is why the step was not taken coarser.

Maximum time step
-----------------

The step of a driver deck is a thousandth of its window, and its loads are split into groups no
wider than a factor of 4, so that the smallest loads get short windows and fine steps. With one
window for all loads of hd inv_2 (24 ns, a 24 ps step) the first deck's re-run at ``reltol=1e-4``
and half the step moved a 10.5 ps delay by 0.56 ps, past the 0.2 ps bound, and so failed.
