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
     - the tests of ``tests/``. The Liberty hand checks of inv_2 and mux2_1, the production bus
       tests and their written-out deck, the opposite-end peaks, the end-loaded ladder, the DR-1
       ring, the pool's real runs and the extraction of all twenty wire layouts call ngspice or
       Magic.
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

Against their lines of the design's budget table, environment and unit tests took 98 s of 2 min, the NLDM of the twelve cells 1077 s of 20 min, the ladder study and idealised
checks 303 s of 5 min, and every ``signoff run`` with its faults 106 s of 6 min. The wire model
took a few seconds of its 2 min. The ladder study and idealised checks passed their line by 3 s.
The surrogate and writers are not built, so their lines were not measured.

The CI run of 0dafe14 under ``taskset -c 2,3``, which adds the reduced drivers, took 1609 s in all
and 1405 s for the CI sample. Its NLDM step took 1075 s, the reduced drivers and their playback of
all twelve cells 9 s of their 3-minute line, the ladder study 269 s and the idealised checks 32 s,
and both configurations ended with SIGNOFF PASS.

The CI run of 0a436cd under ``taskset -c 0,1``, on a clean clone with an empty cache and home,
adds the ten-window production decks and the surrogate of the buf_8 pair. It took 2026 s in all,
with 70 s for the unit tests, 1812 s for the CI sample and 113 s for the two ``signoff run``, both
with SIGNOFF PASS.
Within the sample the twelve cells took 942 s, the ladder study 238 s, the idealised checks 29 s,
the drawn bus 10 s, and the surrogate 568 s, of which 752 s were ngspice seconds on the two cores
and the rest the Gaussian-process fits and the tables on one. The surrogate's line of 12 minutes
holds the held-out check too, which that commit did not have.

The CI run of b4e315a under ``taskset -c 2,3``, on a clean clone with an empty cache and home,
adds the held-out check, the writers and tool runs, the timed paths and the two faults of the
writers. It took 2415 s in all, while the CI run of c30b784 used cores 0 and 1 for its first
six minutes and other work ran on the remaining cores. The table sets each step against its line
of the budget.

.. list-table::
   :header-rows: 1

   * - CI step on 2 cores
     - Budget
     - Run of b4e315a
   * - environment and unit tests
     - 2 min
     - 116 s
   * - NLDM of the twelve cells
     - 20 min
     - 994 s
   * - ladder study and idealised checks
     - 5 min
     - 282 s
   * - wire model
     - 2 min
     - 5 s
   * - reduced drivers and playback
     - 3 min
     - 11 s
   * - surrogate and held-out of the buf_8 twin pair
     - 12 min
     - 767 s (611 s and 156 s), past its line by 47 s
   * - writers, OpenSTA, Yosys and timed paths
     - 3 min
     - 52 s
   * - every ``signoff run`` with its faults
     - 6 min
     - 166 s
   * - CI in all
     - 53 min, 60 at most
     - 2415 s

Both configurations ended with SIGNOFF PASS and all five faults caught. The surrogate took 846
ngspice seconds on the two cores for its 120 points and their re-runs, and the rest of its time
went to the Gaussian-process fits and the tables on one core. The held-out check took 303
ngspice seconds for its 48 points at N = 40. The CI run of c30b784, without the writers and
paths, took 594 s for the surrogate and 146 s for the held-out check, 20 s past the same line.

The corner part of the CI sample, the buf_8 pair at ss_n40C_1v44 and ff_100C_1v95, has a line of 4
minutes on 2 cores. It was timed apart from the rest of the sample, in the run ``python -m quietline
drivers --kit hdll --kit hd --cell buf_8 --corner ss_n40C_1v44 --corner ff_100C_1v95 --workers 2``
at 0b3a354 with local changes (this issue's, before their commit) on 2026-12-20, under ``taskset -c
6,7`` into an empty build folder while a long flow ran on the machine's other cores. It took 398 s,
past its line by 158 s. The whole CI sample with the corners was not run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Rounds
     - Decks
     - Wall time
     - ngspice seconds
   * - hdll buf_8
     - ss_n40C_1v44
     - 5
     - 19
     - 81.7 s
     - 151.7 s
   * - hd buf_8
     - ss_n40C_1v44
     - 3
     - 22
     - 73.1 s
     - 143.0 s
   * - hdll buf_8
     - ff_100C_1v95
     - 3
     - 16
     - 86.6 s
     - 162.4 s
   * - hd buf_8
     - ff_100C_1v95
     - 5
     - 43
     - 152.2 s
     - 295.2 s

The corners took 159 s at ss, which held the extraction of both netlists in 4 s, and 239 s at ff. In
the sample the netlists are extracted at tt, so its corner part holds no extraction. hd buf_8 at ff
costs most, with five rounds of refinement and 43 decks, and why it needs more points than at tt was
not studied. The cells stand on ``signoff/pending`` as left out at ss, and ``sample`` characterises
no cell that the list leaves out, so with the list of this tree the sample's corner part runs ff
alone, about 239 s, and writes the ss libraries with their headers only. That figure is the ff part
of the run above and was not timed as a run of its own.

The CI run of 4a3beff under ``taskset -c 0,1``, on a clean clone with an empty cache and home, adds
the fixed held-out points and the steep choices of the surrogate. Every step passed, both tt
configurations ended with SIGNOFF PASS with all seven faults caught, and both corner configurations
with SIGNOFF OPEN on their listed rows. For its first six minutes, during the NLDM at tt, a run of
``python -m quietline surrogate`` used the machine's six other cores. The table sets each step of
that run against its line.

.. list-table::
   :header-rows: 1

   * - CI step on 2 cores
     - Budget
     - Run of 4a3beff
   * - environment and unit tests
     - 2 min
     - 195 s (48 s and 147 s), past its line by 75 s
   * - NLDM of the sixteen cells at tt_025C_1v80
     - 20 min
     - 1328 s, past its line by 128 s
   * - the buf_8 pair at the other corners
     - 4 min
     - 173 s (1 s at ss_n40C_1v44, where both cells are left out, and 172 s at ff_100C_1v95)
   * - ladder study and idealised checks
     - 5 min
     - 338 s (301 s and 37 s), past its line by 38 s
   * - wire model
     - 2 min
     - 5 s
   * - reduced drivers and playback
     - 3 min
     - 17 s
   * - surrogate and held-out of the buf_8 twin pair
     - 12 min
     - 1304 s (693 s and 611 s), past its line by 584 s
   * - writers, OpenSTA, Yosys and timed paths
     - 3 min
     - 66 s
   * - CI sample
     -
     - 3253 s
   * - ``signoff run`` of the four configurations
     -
     - 268 s (60 s for hd, 199 s for hdll, 5 s and 4 s for the corners)
   * - CI in all
     - 53 min, 60 at most
     - 3716 s, past 60 minutes by 116 s

The held-out check takes 70 points of the buf_8 pair a kit, sixteen Sobol points and five edge points
a topology and the pair's own seven, against 48 before, and took 611 s against 543 s in the run of
345a881 on a machine then about half as fast.

The CI run of 345a881 on 2 cores stopped after 4734 s on a fault of the pending check that ddfb5d5
repairs, while the machine ran about half as fast as in this run. The NLDM of hdll a22oi_1 then took
471 s of wall time, twice its 235 s in the run of 45ec154 with 88 decks against 90. The project's own
CI record of 6f9b232, which held twelve cells, ran all of CI in 1817 s.

The CI run of ddfb5d5 on a clean clone with an empty cache and home, with all eight cores and
nothing else running, ended with exit status 0 in 2262 s. The environment took 62 s, the unit tests
189 s, the CI sample 1732 s (NLDM 726 s at tt and 132 s at ff, the ladder study 139 s, the idealised
checks 41 s, the surrogate 356 s, the held-out check 267 s, the writers 8 s and the timed paths 30 s),
and ``signoff run`` 61 s for hd, 205 s for hdll and 6 s and 7 s for the corner configurations. Both
tt configurations ended with SIGNOFF PASS and both corner configurations with SIGNOFF OPEN on their
listed rows. It was not run on 2 cores, so the 60-minute limit on 2 cores is not shown for ddfb5d5.

Characterisation
----------------

A cell costs a handful of model loads a pin, because one deck holds a whole slew sweep with one
copy of the cell for each side state and load of a group. The corner's model section is expanded
into plain includes, which ngspice reads in under half a second where its ``.lib`` call into the
combined model library took about 7 s. The table gives the rounds, decks and times of each cell in
the CI run of 45ec154 as CI printed them. CI prints the ngspice seconds of each pin's decks beside
them.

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

Another state than the chosen one came out slower at a refined point in two cells of each kit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points where it was slower
     - Points where it was simulated
     - Most by which it was slower
   * - hdll a22oi_1
     - 552
     - 2252
     - 19.0 %
   * - hd a22oi_1
     - 560
     - 2268
     - 20.0 %
   * - hdll mux2_1
     - 136
     - 447
     - 1.8 %
   * - hd mux2_1
     - 183
     - 380
     - 2.8 %

At each such point the written table takes the slower state, delay and transition together, which is
what signoff's arcs check asks of a delay. No other cell had one.

Production decks
----------------

A production deck holds ten windows a point, each its own transient with its own stop time and
maximum step. The step is a window's fastest expected edge over a count fixed by the convergence
study of ``python -m quietline steps``, and a thousandth of the window at most. The study runs four
corners of the range at 5, 10, 20 and 40 steps an edge, each again at ``reltol=1e-4`` with every
step halved, and judges the moves against the pool's re-run bounds (0.5 % or 0.2 ps, and 1 mV).
The time move is the largest move of a delay or slew as a share of its bound. With Gear's method
the ring corners needed 40 steps an edge, at 43.1 s a deck in an earlier run of the study. With the
trapezoidal rule 20 pass everywhere, and production decks use it. The table is the study's run at
06f759f on 2026-12-20, with six decks at a time on six of the machine's cores. Deck times are
ngspice seconds of each single-threaded run.

.. list-table::
   :header-rows: 1

   * - Steps an edge
     - Corner
     - Time move
     - Peak move
     - Deck
     - Re-run
     - Within bounds
   * - 5
     - hdll buf_8 ring, eta 15.39, 2000 um
     - 1.54
     - 0.71 mV
     - 8.9 s
     - 13.9 s
     - no
   * - 5
     - hd buf_8 ring, eta 15.39, 2000 um
     - 0.66
     - 1.43 mV
     - 8.3 s
     - 14.8 s
     - no
   * - 5
     - hdll a22oi_1 three-line, eta 15.39, 171 um
     - 0.30
     - 0.33 mV
     - 4.3 s
     - 5.9 s
     - yes
   * - 5
     - hdll buf_8 two-line, eta 0.38, 20 um
     - 0.10
     - 0.01 mV
     - 3.5 s
     - 6.6 s
     - yes
   * - 10
     - hdll buf_8 ring
     - 1.54
     - 0.23 mV
     - 8.6 s
     - 15.0 s
     - no
   * - 10
     - hd buf_8 ring
     - 0.66
     - 0.99 mV
     - 7.3 s
     - 13.3 s
     - yes
   * - 10
     - hdll a22oi_1 three-line
     - 0.28
     - 0.24 mV
     - 4.3 s
     - 6.8 s
     - yes
   * - 10
     - hdll buf_8 two-line
     - 0.10
     - 0.01 mV
     - the 5-step deck
     - the 5-step deck
     - yes
   * - 20
     - hdll buf_8 ring
     - 0.40
     - 0.11 mV
     - 11.4 s
     - 23.1 s
     - yes
   * - 20
     - hd buf_8 ring
     - 0.43
     - 0.32 mV
     - 10.6 s
     - 19.1 s
     - yes
   * - 20
     - hdll a22oi_1 three-line
     - 0.07
     - 0.05 mV
     - 5.1 s
     - 7.9 s
     - yes
   * - 20
     - hdll buf_8 two-line
     - 0.08
     - 0.01 mV
     - 4.8 s
     - 7.2 s
     - yes
   * - 40
     - hdll buf_8 ring
     - 0.17
     - 0.02 mV
     - 22.1 s
     - 46.6 s
     - yes
   * - 40
     - hd buf_8 ring
     - 0.38
     - 0.01 mV
     - 15.5 s
     - 33.2 s
     - yes
   * - 40
     - hdll a22oi_1 three-line
     - 0.03
     - 0.00 mV
     - 6.9 s
     - 16.1 s
     - yes
   * - 40
     - hdll buf_8 two-line
     - 0.02
     - 0.00 mV
     - 6.7 s
     - 13.3 s
     - yes

The weakest driver is hdll a22oi_1, the largest load slope of the twelve cells' driven arcs, and
its corner is the three-line bus at the largest eta and the pair's last length. At 20 um the
window is set by its 1 ns least length, so the 5-step and 10-step decks of the two-line corner
are one deck and the second ran from the cache. The misses at 5 and 10 steps are the wire part of
the quiet-start rise and quiet-end rise windows of the ring (a 40.3 ps part moved by 0.31 ps) and
the hd ring's low glitch at 5 steps (1.43 mV).

With the alignment transient
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The study was run again once each production deck had its alignment deck (DR-39), in the run
``python -m quietline steps`` at 16d6141 with the issue's changes on 2026-12-20, three decks at a
time on cores 2 to 7 while a surrogate run took three more of them. Its deck times therefore run
high against the table above. It re-runs each alignment deck as well, and the alignment move is the
largest move of an alignment delay as a share of its bound. The coarsest count within the bounds at
every corner is now 10, and the production decks take 10. The hd ring's glitch peak at 10 steps
moved 0.99 mV against its bound of 1 mV.

.. list-table::
   :header-rows: 1

   * - Steps an edge
     - Corner
     - Time move
     - Alignment move
     - Peak move
     - Deck
     - Re-run
     - Alignment deck
     - Within bounds
   * - 5
     - hdll buf_8 ring, eta 15.39, 2000 um
     - 0.32
     - 0.17
     - 0.71 mV
     - 14.3 s
     - 24.8 s
     - 0.8 s
     - yes
   * - 5
     - hd buf_8 ring, eta 15.39, 2000 um
     - 0.66
     - 0.13
     - 1.43 mV
     - 11.4 s
     - 18.2 s
     - 1.1 s
     - no
   * - 5
     - hdll a22oi_1 three-line, eta 15.39, 171 um
     - 0.47
     - 0.02
     - 0.33 mV
     - 4.1 s
     - 10.6 s
     - 0.8 s
     - yes
   * - 5
     - hdll buf_8 two-line, eta 0.38, 20 um
     - 0.10
     - 0.01
     - 0.01 mV
     - 6.2 s
     - 11.3 s
     - 0.7 s
     - yes
   * - 10
     - hdll buf_8 ring
     - 0.28
     - 0.09
     - 0.23 mV
     - 15.1 s
     - 25.7 s
     - 0.6 s
     - yes
   * - 10
     - hd buf_8 ring
     - 0.66
     - 0.17
     - 0.99 mV
     - 15.0 s
     - 21.8 s
     - 0.8 s
     - yes
   * - 10
     - hdll a22oi_1 three-line
     - 0.10
     - 0.04
     - 0.24 mV
     - 4.5 s
     - 12.0 s
     - 0.6 s
     - yes
   * - 10
     - hdll buf_8 two-line
     - 0.10
     - 0.01
     - 0.01 mV
     - cached
     - cached
     - cached
     - yes
   * - 20
     - hdll buf_8 ring
     - 0.15
     - 0.03
     - 0.11 mV
     - 21.7 s
     - 39.7 s
     - 0.5 s
     - yes
   * - 20
     - hd buf_8 ring
     - 0.43
     - 0.02
     - 0.32 mV
     - 19.9 s
     - 26.0 s
     - 0.9 s
     - yes
   * - 20
     - hdll a22oi_1 three-line
     - 0.04
     - 0.01
     - 0.05 mV
     - 7.0 s
     - 12.0 s
     - 0.8 s
     - yes
   * - 20
     - hdll buf_8 two-line
     - 0.08
     - 0.01
     - 0.01 mV
     - 4.9 s
     - 8.9 s
     - 0.8 s
     - yes
   * - 40
     - hdll buf_8 ring
     - 0.05
     - 0.01
     - 0.02 mV
     - 37.1 s
     - 80.5 s
     - 0.8 s
     - yes
   * - 40
     - hd buf_8 ring
     - 0.18
     - 0.00
     - 0.01 mV
     - 32.9 s
     - 54.7 s
     - 0.8 s
     - yes
   * - 40
     - hdll a22oi_1 three-line
     - 0.03
     - 0.00
     - 0.00 mV
     - 12.1 s
     - 32.8 s
     - 1.1 s
     - yes
   * - 40
     - hdll buf_8 two-line
     - 0.02
     - 0.00
     - 0.00 mV
     - 11.9 s
     - 25.6 s
     - 0.9 s
     - yes

The three-line hdll buf_8 deck at eta 15.3 and 2000 um, the case of DR-23, took 8.0 s on one
core at 06f759f with other cores loaded. The table gives its windows.

.. list-table::
   :header-rows: 1

   * - Windows
     - Stop
     - Maximum step
   * - in-phase rise and fall
     - 1.325 ns
     - 1.325 ps, a thousandth of the window
   * - out-phase rise and fall
     - 17.896 ns
     - 6.250 ps, the 125 ps input ramp over 20
   * - quiet-start and quiet-end, both edges
     - 9.280 ns
     - 6.250 ps
   * - glitch on a low and a high victim
     - 17.814 ns
     - 6.250 ps

The eight-window deck of the tree before this step, one transient of eight 18.03 ns windows, took
4.6 s at its step of a thousandth of the window (18.03 ps), which DR-15 found not converged, and
27.6 s at one step of 2.565 ps for every window, each on one core of this machine.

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
