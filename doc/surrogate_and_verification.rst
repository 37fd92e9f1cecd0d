Surrogate tables and the unseen-point check
===========================================

The surrogate writes crosstalk arrival, slew and glitch tables of each twin pair from the analytic
core's prior and a regression on production decks. The unseen-point check then sets the tables
against direct runs at points that the fit did not see, and publishes only the tables that pass.
The surrogate is ``quietline.crosstalk.surrogate``, the table files and their reader are
``quietline.crosstalk.tables``, and the check is ``quietline.crosstalk.verify``.

Prior and correction
--------------------

``python -m quietline surrogate`` writes the tables of the named twin pairs, buf_8 by default. For
each cell and topology the prior of every output is the analytic core with the cell's R_T and C_T
on the wire model. These come from the kept reduced driver of each edge, read at each line's
effective capacitance with its coupling grounded, or from the load slope of the project's own delay
table of that arc where the playback left the reduced driver out.

The near-end and far-end arrivals of the prior are the driver's own delay plus the single-pole
delay, with pure delay, of the driven line's first two moments at that end. The far end's moments
are those of the analytic core. The near end, which is the driver's output, has moments of its
own. A mode whose line has k times the ground capacitance presents the input admittance
(k + C_T) s - (k^2/3 + k C_T + C_T^2) s^2 behind R_T, which gives

.. list-table::
   :header-rows: 1

   * - End
     - m0 in RC
     - m1 in RC squared
   * - near end
     - R_T (C_T + S1)
     - R_T (S2/3 + C_T S1 + C_T^2) + R_T^2 (S2 + 2 C_T S1 + C_T^2)
   * - far end
     - C_T (1 + R_T) + (1/2 + R_T) S1
     - as in the analytic core

with S1 and S2 the mode shares' averages of p and p squared, per unit of the victim's step, as in
the analytic core. The near end's m0 is the Elmore delay of the driver alone, R_d times all the
capacitance that it drives, and the far end's adds the line's own, R (C/2 + C_in), where C counts
the coupling as the mode does and C_in is the receiver's pin capacitance. ``tests/lines/test_analytic.py`` checks both ends against a sympy
series of the transfer function, and ``tests/crosstalk/test_surrogate.py`` checks both ends'
Elmore delays of one line against a hand calculation. The receiver arrival's prior is the far
end's plus a straight line through the receiver's own delay table against the far end's slew.

A Gaussian process with a Matern kernel, with ``random_state`` fixed, fits simulation less prior,
divided by the bound at the prior's value, for each of the thirty-four outputs. Its inputs are log
eta and one of two others, log L or the log of the Elmore delay of line and driver, which is the far
end's m0 with the coupling grounded averaged over the drivers of both edges. Each input is scaled to
the unit interval over the candidate grid. After every round both inputs are fitted to each
topology's own samples. For each sample the fit gives the residual of its mean without that sample,
with the kernel kept, as alpha_i over the i-th diagonal element of the inverse covariance, and the
inputs whose leave-one-out residuals have the smaller root mean square over all samples and outputs,
in bounds, are kept for that cell and topology. A tie goes to log L. The held-out points of the
unseen-point check take no part in the choice.

.. list-table::
   :header-rows: 1

   * - Output
     - Count
     - Unit in the tables
     - Output names
   * - arrivals from the driver input's 50 % crossing at the driver output, at the far end and at
       the receiver output
     - 3 ends, 4 modes, 2 edges
     - ns
     - ``arrival.MODE.EDGE.near``, ``.far`` and ``.receiver``
   * - far-end slew, the 20 % to 80 % time over the library's derate
     - 4 modes, 2 edges
     - ns
     - ``slew.MODE.EDGE``
   * - glitch peak on a held victim
     - low and high
     - V
     - ``glitch.low`` and ``glitch.high``

Arrivals are tabulated rather than the driver, wire and receiver parts, because the far end can sit
on a shelf near 50 %, where the split between the wire and the receiver part moves freely while both
arrivals stay smooth. The parts that the SDF needs are differences of the arrivals, from
``production.parts``.

The modes of the names are ``in_phase``, ``out_phase``, ``quiet_start`` and ``quiet_end``. The
pending rows name an output in full, and inside the file of its quantity a table carries the name
without the quantity, as ``out_phase.rise.far``. The windows that measure each output are
described in ``doc/decks_and_windows.rst``.

Sampling
--------

Both twins of a pair are sampled side by side, in rounds. Both share one length axis, from 20 um to
the pair's bound from the wire model, and each topology takes its eta range from the wire model.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - first round
     - four scrambled Sobol points a topology, seed 12
   * - candidates
     - 33 by 33 points spaced evenly in log eta and log length
   * - later rounds
     - up to eight points a topology, chosen one by one, the first and every second one after it
       where the largest deviation ratio is largest and the others where the largest steep ratio is
       largest, with the regression updated on its own predicted mean after each choice
   * - deviation ratio
     - an output's predictive standard deviation over its bound
   * - steep ratio
     - the deviation ratio and the change of the output's predicted correction from the correction at
       its nearest sample, over its bound, added in quadrature, over the outputs whose windows crossed
       each level once at every sample
   * - bound
     - 5 % or 2 ps for arrivals and slews, 20 mV for glitch peaks
   * - a topology stops
     - when the deviation ratio is below 0.25 everywhere
   * - a cell stops
     - at 60 simulations

The standard deviation of a Gaussian process depends on where the samples lie and not on what they
gave, so it cannot see a correction that climbs steeply between two samples. The out-phase windows
do that at the largest eta on the longest lines, where a victim's far end lingers near 50 % and its
crossing moves fast with length. The steep ratio sees the climb as a large change between a
candidate's predicted correction and its nearest sample's, the nearest in the kernel's own length
scales, and half of every later round's points go where it is largest. An output whose window
crossed 20 %, 50 % or 80 % more than once at some sample jumps between its crossings and keeps a
large change however close the samples come, so it takes no part in the steep ratio. The out-phase
rise windows of buf_8 do that, and would otherwise draw every steep choice. A candidate that is a
sample already is never chosen again, since a fit with noise gives a sample's own place a small
deviation of its own.

A round's points of one topology go into one deck, whatever the count of workers, so that every
machine builds the same decks. In the first round the first point of every cell and topology has a
deck of its own, which is re-run at reltol 1e-4 and half the step. A failed deck fails the step, and
nothing is predicted in its place.

Every named pair and both kits run their rounds side by side. A round gathers the decks of every
cell and topology that has not stopped, ``production.build_decks`` runs all their alignment
transients through the pool at once, and the pool then runs all the production decks at once, so
that the workers are not left waiting for one pair or one topology. The decks go to the pool in
order of a rough cost, the count of lines times the count of points and three times that for a deck
that is re-run, the largest first, so that no long ring deck starts last while the other workers
wait. The Gaussian processes of a
round, one for each output, input choice, cell and topology, are fitted in parallel processes
through joblib, as many as the pool's workers. The next round's points and the tables of every cell
and topology are built in parallel the same way. Each job runs its linear algebra on one thread,
so that the fits, the tables and the fit's id are the same at any worker count.

Tables
------

Tables hold prior plus correction on nodes spaced evenly in log eta and log length. A table starts
at 9 nodes a side and grows up to 65 until bilinear interpolation holds the fit within a quarter of
the bound at every midpoint.

The surrogate writes ``build/surrogate/tables/KIT/CELL/TOPOLOGY.QUANTITY.json``, one file a cell,
topology and quantity, and nothing further until the unseen-point check publishes them. Each file
holds the axes, the units, the driving pin and side state of each edge, the input transition, the
ladder N, the corner, the run and the fit's id. The files are of format 3, which holds arrival
tables, and a file of format 2, which held the parts, is refused with the advice to run the
surrogate again. The fields that a reader needs most are these.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - ``etas``, ``lengths_um``
     - the rows and columns of every table of the file
   * - ``unit``
     - ns for arrivals and slews, V for glitch peaks
   * - ``arcs``
     - for each edge, the input pin switched, the side inputs' levels and the sense
   * - ``transition``
     - the input transition of the production decks
   * - ``steps``
     - the ladder N
   * - ``corner``
     - the corner of the tables, tt_025C_1v80 for every table today, which the reader requires to be
       one of the three corners of ``quietline.simulation.kit.CORNERS``
   * - ``run``, ``fit``
     - the run that made the file and the fit's id
   * - ``tables``, ``left_out``
     - the tables by name, and the tables left out with their reasons

``quietline.crosstalk.tables`` reads the files back. Lookup is bilinear in log eta and log length,
and a point outside the grid is refused, never clamped.

Fit ids
^^^^^^^

The fit's id is the leading 16 hexadecimal digits of the SHA-256 of every file of the fit without
its id and the name of its run. The same tables therefore always carry the same id, whatever their
order, an older stamp or the commit that made them.
``build/surrogate/summary.json`` names it, beside the samples, rounds, final ratios, inputs chosen
with both leave-one-out errors, the largest ratio of predictive deviation to bound at the nodes of
each table, flagged windows, near-end skews, order breaks and second simulation of each cell. The
summary is of format 2, and a reader refuses one that is missing, garbled, of another format or
lacking any of these for a cell and topology.

Checks of the surrogate step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The order in-phase, quiet, out-phase is checked on the raw far-end arrivals of every sample, at the
quiet-start and the quiet-end level. A sample that breaks it is listed in the report.

One production deck at a middle node of each cell's three-line tables is set against the values read
from the files, every cell's deck in one run of the pool. The step fails where a value lies nearer to
twice or half of its simulation, or to another mode's, edge's or glitch's value, than to its own.
Only the certain tables are judged, those whose predictive standard deviation stays within the bound
at every node of the fit. An uncertain table is left out by the unseen-point check whatever its
values, and judging it here would stop the build on a table that is never published. The first
``make models`` of the arrival tables stopped that way on hdll inv_2, whose three-line
slew.out_phase.rise had a node ratio of 4.63 and read 276 ps against a simulated 373 ps. The
report gives the number of outputs judged for each cell.

``reports/surrogate.md`` gives, for each pair, kit and topology, the simulations used, the final
ratio, the inputs chosen with both leave-one-out errors, and the share of samples whose window of
each mode and edge crosses 20 %, 50 % or 80 % more than once at the victim's near or far end, which
counts for the three arrival tables and the slew table of that window. It gives the least and
greatest coupled near-end skew of the in-phase and the out-phase windows, which is recorded and not
gated, values at named points, the order breaks and the second simulation.

The unseen-point check
----------------------

``python -m quietline verify`` sets the tables against direct runs at points that the fit never
saw, and shows the bound at those points alone. Each twin pair and topology takes sixteen held-out
points from a scrambled Sobol sequence of its own, seed 34, on the pair's shared axes and the same
for both twins. With eight points a topology, 21 of the 176 kept buf_8 tables missed their bound at
a second, independent draw of sixteen (DR-35 in the design review), so the check takes sixteen.
A space-filling draw seldom lands where the out-phase windows change fastest, at the largest eta on
the longest lines, so every pair and topology also takes five fixed points there, given as shares
of log eta and log length.

.. list-table::
   :header-rows: 1

   * - Fixed points
     - Shares of log eta and log length
   * - along the end of the length axis at the largest eta
     - (1, 0.91), (1, 0.955) and (1, 0.99)
   * - in the last interval of both axes
     - (0.97, 0.97) and (0.99, 0.94)

Four topologies add fixed points of their own, in eta and um, where their tables change fastest or
where a published table strayed between the fit's samples at the largest eta. A fixed point outside
its pair's box fails the check before any run.

.. list-table::
   :header-rows: 1

   * - Pair and topology
     - Points (eta, um)
   * - buf_8 ring
     - (15.37, 1732), (15.38, 1861), (14.63, 1861), (15.0, 1929), (14.63, 2000) and (10.41, 65.45)
   * - buf_8 two
     - (2.448, 1732)
   * - clkbuf_4 two
     - (2.448, 1000) and (2.448, 1134)
   * - clkbuf_4 ring
     - (15.38, 277.7), (15.0, 277.7), (14.63, 277.7), (14.63, 310) and (13.5, 310)

Each point is simulated directly with N = 40 ladders on the
extracted cell netlists, in production decks that ``production.build_decks`` aligns as it aligns the
fit's own, and set against the value that a user reads from the fit's tables. The step fails before
any run when a held-out point is one of the fit's own.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Bound
     - What counts
   * - arrivals at the near end, the far end and the receiver output, and slews
     - 5 % or 2 ps, whichever is larger
     - the worst held-out point of each table
   * - glitch peaks
     - 20 mV
     - the worst held-out point of each table

The driver, wire and receiver parts that the SDF writes are differences of the arrival tables. The
check reports the worst error of each part at the same points, against 5 % or 2 ps of the simulated
part, beside the arrivals. The parts gate nothing, because the far end can sit on a shelf near 50 %
where the split between the wire and the receiver part moves freely while both arrivals stay smooth.

Uncertain tables
^^^^^^^^^^^^^^^^

A table whose fit is unsure somewhere is left out even where its held-out points happen to agree. The
surrogate's summary gives, for each cell, topology and output, the largest ratio of the regression's
predictive standard deviation to the bound over the table's nodes. A table whose ratio passes 1 is
left out as uncertain with that ratio, whatever its held-out points give, and a ratio of exactly 1 is
kept. A summary that lacks the ratios of a table, or gives one that is not a finite number of zero
or more, fails the check before any run.

Publishing
^^^^^^^^^^

The surrogate keeps every table of its fit in ``build/surrogate/tables/``. The check publishes
``build/tables/`` from it, and moves each table that misses or is uncertain to the file's
``left_out`` with its error or its ratio, so that no later writer reads it. Every published file
keeps the fit's id. The writers and the timed paths refuse a published file whose id differs from
the fit in ``build/surrogate``, with one line that names both. A surrogate run that is not followed
by the check therefore stops the writers.

Pending rows
^^^^^^^^^^^^

A table that is left out stands on ``signoff/pending`` as
``quietline:tables:KIT/CELL/TOPOLOGY/OUTPUT`` with its measured error or ratio until it passes and
its fit is certain. A run judges only the rows of the cells it simulated.

.. list-table::
   :header-rows: 1

   * - Row
     - Result
   * - a table left out that is not listed
     - the step fails
   * - a listed table of the run's own cells that meets the bound and is certain
     - the step fails
   * - a listed table of a cell the run did not simulate
     - printed as not measured in this run

The CI sample checks the buf_8 pair, and ``make models`` every pair.

Report
^^^^^^

``reports/verify.md`` gives an error histogram for each twin pair and mode, the worst point of every
table with the uncertain ones marked, every table left out with its reason, the worst error of every
part, and for every held-out point whether hdll less hd from the tables has the sign of direct
simulation. ``build/verify/histograms.png`` draws the histograms, and ``build/verify/result.json``
holds every held-out point with its table value, direct value and error, the ratio of every
uncertain table and the worst point of every part.

Results of the full build
-------------------------

The table gives the tables of each twin pair in the run ``python -m quietline models`` at edd2f15 on
2026-12-21. Its decks came from the cache of an uncached run of the same command at f0617b2 on the
same day, whose fit has the same id, and of a run of the check of edd2f15 that first simulated the
clkbuf_4 ring's fixed points. Each pair has 204 tables, 34 outputs on three topologies in two kits,
and 20 simulations a topology. A table is left out when it misses at a held-out point, when it is
uncertain, or both, so the last column is no sum of the two before it. The stop ratio of 0.25 counts
the topologies and kits whose sampling ended below it.

.. list-table::
   :header-rows: 1

   * - Pair
     - Stop ratio met
     - Missed at a held-out point
     - Uncertain
     - Left out
   * - inv_2
     - 0 of 6
     - 9
     - 4
     - 9
   * - nand3_1
     - 4 of 6
     - 4
     - 4
     - 4
   * - a22oi_1
     - 1 of 6
     - 8
     - 6
     - 8
   * - mux2_1
     - 1 of 6
     - 4
     - 4
     - 4
   * - clkbuf_4
     - 0 of 6
     - 8
     - 7
     - 9
   * - buf_8
     - 0 of 6
     - 16
     - 12
     - 17

Of the 1224 tables 51 are left out and stand on ``signoff/pending``. Before the clkbuf_4 ring had
fixed points the same tables left out 50. The check on the tables of the sampling before the steep
choices, at e3308d6 and without the clkbuf_4 ring's points, left out 60. Of those 60, 16 pass with
the steep choices, and 6 tables that passed then are left out since: hdll inv_2's near-end and
far-end out-phase rise arrivals on the three-line bus and the ring, all at the held-out point at eta
5.42 and 21.37 um, by up to +7.23 %, hd buf_8's ring quiet-start fall slew as uncertain at a ratio
of 1.071, and hd clkbuf_4's three-line in-phase rise slew at +5.46 %. The worst miss is hdll
mux2_1's three-line out-phase rise slew, +96.53 % at eta 5.95 and 179.3 um.

The five tables below were published by the check of e3308d6 while missing at points inside their
axes. Errors are in bounds at the worst held-out point of the table.

.. list-table::
   :header-rows: 1

   * - Table
     - Sampling of e3308d6
     - Steep choices, b197f69
   * - hdll buf_8 ring ``arrival.out_phase.fall.far``
     - 10.5, at eta 15.4 and 1732 um
     - 7.5, at eta 15.4 and 1732 um, left out
   * - hdll buf_8 two ``slew.out_phase.rise``
     - 6.5, at eta 2.41 and 1517 um
     - 5.5 and uncertain, left out
   * - hdll clkbuf_4 two ``arrival.out_phase.fall.near``
     - 1.32, at eta 2.45 and 1000 um
     - 0.12
   * - hd clkbuf_4 two ``arrival.out_phase.fall.near``
     - 1.14, at eta 2.45 and 1000 um
     - 0.03
   * - hdll buf_8 ring ``slew.quiet_end.fall``
     - 1.16, at eta 10.4 and 65.45 um
     - 0.62

The far-end out-phase fall arrival of the buf_8 ring climbs from 310 ps at 1732 um to 589 ps at
2000 um at the largest eta, where the victim's far end lingers near 50 %. At the largest eta the
fit's samples beyond 1000 um lie at 1299 um and 2000 um in hdll and at 1125 um and 2000 um in hd, and
the correction spreads the large residual at 2000 um over the interval between. A steep choice lands
where the prediction departs most from its nearest sample, about half way between two samples, so
a climb held within the last twentieth of the log length axis next to a sample draws none. The near-end out-phase rise arrival of buf_8 is left out in
five of the six topologies and kits, since its near end crosses 50 % more than once and its last
crossing jumps between neighbouring points. The design's aims of 5 or fewer missed buf_8 tables and
the stop ratio met in half the topologies are not reached.

At the largest eta the hd clkbuf_4 ring's samples lie at 172 um, 866 um and 1484 um, and its
correction runs smoothly between the first two while the out-phase fall slew dips below it. The
nearest Sobol point, at eta 14.2 and 262.4 um, gives +4.37 %, within the bound. The ring's fixed
points give the errors below, so the table is left out and listed with its worst. The hdll twin's
table is within 1.2 % at the same points, but is left out as uncertain at a ratio of 1.046.

.. list-table::
   :header-rows: 1

   * - Point (eta, um)
     - Table
     - Direct run
     - Error
   * - (15.38, 277.7)
     - 164.91 ps
     - 155.74 ps
     - +5.89 %
   * - (15.0, 277.7)
     - 162.82 ps
     - 154.04 ps
     - +5.70 %
   * - (14.63, 277.7)
     - 160.73 ps
     - 152.42 ps
     - +5.45 %
   * - (14.63, 310)
     - 185.12 ps
     - 175.10 ps
     - +5.72 %
   * - (13.5, 310)
     - 177.08 ps
     - 168.58 ps
     - +5.05 %

Benchmark against a brute-force grid
------------------------------------

``make benchmark``, or ``python -m quietline benchmark``, measures what the surrogate saves against
the plainest way to build the same tables. For each kit and topology of the buf_8 pair it simulates
production decks on a grid of 8 by 8 nodes, spaced evenly in log eta and log length over the pair's
shared box, one row of eta a deck. That is 192 runs a kit. Tables bilinear in log eta and log length
between those nodes are then set against the same direct runs at the held-out points of each
topology as the surrogate's own tables, under the same bound. The step fails before any run when a
held-out point is a node of the grid or a sample of the fit.

The benchmark reads the fit in ``build/surrogate``, so it runs after ``make models`` or ``make
sample``. It judges the fit's own tables, before the unseen-point check publishes them, and counts a
surrogate table left out as uncertain apart from its misses, since the grid has no such rule. CI
never runs it. ``build/benchmark/report.md`` sets both methods side by side, and
``build/benchmark/result.json`` holds the worst point of every table of each.

The run ``python -m quietline benchmark`` at 16d6141 with local changes, on fit a21b6a5826892a85,
when the check took its sixteen Sobol points a topology alone, gave the figures below, which ``reports/benchmark.md`` gives by topology and table. Errors are the
worst held-out error of any table of the kit, in bounds. The grid's 384 runs took 1891 s of wall
time on two workers.

.. list-table::
   :header-rows: 1

   * - Kit
     - Method
     - Simulations
     - Worst error
     - Tables that miss, of 102
     - Left out as uncertain
   * - hdll
     - surrogate
     - 60
     - 10.32
     - 9
     - 10
   * - hdll
     - 8 by 8 grid
     - 192
     - 9.86
     - 41
     - no such rule
   * - hd
     - surrogate
     - 60
     - 14.15
     - 8
     - 6
   * - hd
     - 8 by 8 grid
     - 192
     - 9.20
     - 42
     - no such rule

The worst error of both methods is that of the out-phase rise near-end arrival. The grid misses all
36 tables of in-phase and quiet slews, whose nodes lie about 1.9 times apart in length, and the
surrogate misses 4 of them.

Not built yet
-------------

The opposite-direction tables stand as ``quietline:review:DR-8``, and the surrogate writes
same-direction tables only.
