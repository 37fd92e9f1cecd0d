CI budget
=========

CI must finish within 60 minutes on 2 cores. The figures below are wall times printed by
``.ci/run`` itself, for a run under ``taskset -c 0,1`` on a clean clone of commit 7613200 with an
empty cache, on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - What it runs
   * - apt packages
     - 0 s
     - make and rsync were already installed
   * - python environment
     - 38 s
     - a virtual environment with numpy, scipy, scikit-learn, joblib, liberty-parser and pytest
   * - unit tests
     - 13 s
     - 81 tests, of which the Liberty hand check and the pool's real-run test call ngspice
   * - CI sample
     - 326 s
     - extraction and NLDM characterisation of inv_2 and buf_8 in both kits at tt_025C_1v80
   * - ``signoff run signoff/hd.toml``
     - 6 s
     - every check of the hd library
   * - ``signoff run signoff/hdll.toml``
     - 81 s
     - every check of the hdll library, with the buf_8 fault (75 s, mostly its rebuild of buf_8)
   * - all of CI
     - 464 s
     -

Characterisation
----------------

A cell costs a handful of model loads, because one deck holds a whole slew sweep with one copy of
the cell for each load of a group. The corner's model section is expanded into plain includes,
which ngspice reads in under half a second where its ``.lib`` call into the combined model library
took about 7 s. The rounds, decks and times of each cell in the same run:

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
     - 39 s
   * - sky130_fd_sc_hdll__buf_8
     - 2
     - 13
     - 8 x 11
     - 61 s
   * - sky130_fd_sc_hd__inv_2
     - 3
     - 22
     - 15 x 18
     - 41 s
   * - sky130_fd_sc_hd__buf_8
     - 3
     - 30
     - 13 x 19
     - 180 s

Maximum time step
-----------------

The step of a driver deck is a thousandth of its window, and its loads are split into groups no
wider than a factor of 4, so that the smallest loads get short windows and fine steps. With one
window for all loads of hd inv_2 (24 ns, a 24 ps step) the first deck's re-run at ``reltol=1e-4``
and half the step moved a 10.5 ps delay by 0.56 ps, past the 0.2 ps bound, and so failed.
