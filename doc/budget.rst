CI budget
=========

CI must finish within 60 minutes on 2 cores. The figures below are wall times printed by
``.ci/run`` itself, for a run under ``taskset -c 0,1`` on a clean clone of commit 45ec154 with an
empty cache and an empty home folder, on 2026-12-20, while other work ran on the machine's other
cores. The run ended with exit status 0, and both configurations with SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - What it runs
   * - apt packages
     - 0 s
     - make, rsync and patch were already installed
   * - python environment
     - 34 s
     - a virtual environment with numpy, scipy, scikit-learn, joblib, liberty-parser, sympy and pytest
   * - unit tests
     - 64 s
     - the tests of ``tests/``; the Liberty hand checks of inv_2 and mux2_1, the production bus
       tests and their written-out deck, the opposite-end peaks, the end-loaded ladder, the DR-1
       ring, the pool's real runs and the extraction of all twenty wire layouts call ngspice or Magic
   * - CI sample
     - 1394 s
     - extraction and NLDM characterisation of the six twin pairs in both kits (1077 s), the wire
       model, the lumped-ladder study on both ladder forms (266 s), the idealised checks (37 s) and
       the drawn three-wire bus (9 s)
   * - ``signoff run signoff/hd.toml``
     - 10 s
     - every check of the hd library
   * - ``signoff run signoff/hdll.toml``
     - 96 s
     - every check of the hdll library and its three faults
   * - all of CI
     - 1598 s
     -

Each step against its line of the architecture's budget table: environment and unit tests took
98 s of 2 min, the NLDM of the twelve cells 1077 s of 20 min, the ladder study and idealised
checks 303 s of 5 min, and every ``signoff run`` with its faults 106 s of 6 min. The wire model
took a few seconds of its 2 min. The ladder study and idealised checks passed their line by 3 s.
The surrogate and writers are not built, so their lines were not measured.

The CI run of 0dafe14 under ``taskset -c 2,3``, which adds the reduced drivers, took 1609 s in all
and 1405 s for the CI sample. Its NLDM step took 1075 s, the reduced drivers and their playback of
all twelve cells 9 s of their 3-minute line, the ladder study 269 s and the idealised checks 32 s,
and both configurations ended with SIGNOFF PASS.

Characterisation
----------------

A cell costs a handful of model loads a pin, because one deck holds a whole slew sweep with one
copy of the cell for each side state and load of a group. The corner's model section is expanded
into plain includes, which ngspice reads in under half a second where its ``.lib`` call into the
combined model library took about 7 s. The rounds, decks and times of each cell in the CI run of
45ec154, and the ngspice seconds of its pins as CI prints them:

.. list-table::
   :header-rows: 1

   * - Cell
     - Rounds
     - Decks
     - Wall time hdll
     - Wall time hd
   * - inv_2
     - 4
     - 27, 31
     - 28 s
     - 23 s
   * - nand3_1
     - 3
     - 44, 44
     - 61 s
     - 48 s
   * - a22oi_1
     - 3
     - 90, 90
     - 235 s
     - 260 s
   * - mux2_1
     - 4, 3
     - 56, 52
     - 162 s
     - 99 s
   * - clkbuf_4
     - 3
     - 13, 15
     - 27 s
     - 17 s
   * - buf_8
     - 3, 4
     - 14, 36
     - 40 s
     - 72 s

The twelve cells took 1071 s and the extraction 6 s. Two timing runs of the same code under
``taskset -c 0,1`` before it took 1222 s and 1225 s, so the step sits near its 20-minute line and
a busy machine can push it past. a22oi_1 costs most, because its three side states of each pin lie
within 5 % of each other in cell_fall almost everywhere, so all three are simulated at most added
points.

Another state than the chosen one came out slower at a refined point in two cells of each kit:
hdll a22oi_1 at 552 of 2252 points where it was simulated, by 19.0 % at most, hd a22oi_1 at 560
of 2268 by 20.0 %, hdll mux2_1 at 136 of 447 by 1.8 % and hd mux2_1 at 183 of 380 by 2.8 %. At
each such point the written table takes the slower state, delay and transition together, which is
what signoff's arcs check asks of a delay. No other cell had one.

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
