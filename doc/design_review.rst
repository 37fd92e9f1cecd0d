Design review findings
======================

The first version of the design was reviewed before any part of it was built, and twelve faults
were found in it. The design was fixed for each. This table holds every finding with the test or
run named for its fix and its state in this tree. A finding whose part is not built yet stands in
``signoff/pending`` under ``quietline:review:DR-N``, and DR-8 is the one of this table left there.
The figures of the failing cases are the review's own runs. The figures of the tests and runs come
from the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR-1 Production N chosen on the paper's range only
     - high
     - N = 3 meets 4 % against N = 10 on the paper's tables, yet a ring at eta 15.3 is 20 % off
       N = 40 and a buf_8 ring at 2000 um 9.3 % off at transistor level.
     - The exact jump or N = 40 decides the entries that the paper marks as not computable. N is
       chosen against N = 40 over the production range, and held-out points run at N = 40.
     - ``quietline.lines.ladder_study`` chooses N against N = 40 over the paper's cases and the production
       range. ``tests/lines/test_ladder_study.py`` holds the selection rule, the ring at eta 15.3, quiet,
       N = 3, which fails it, and the zero-delay, half-step and fifth-step limits just inside and
       just past. ``quietline.crosstalk.verify`` simulates every held-out point with N = 40 ladders on the
       extracted netlists through the production template, so the ladder's own error counts
       against the 5 % bound (``reports/verify.md``).
     - built
   * - DR-2 SPEF path compared with the wrong circuit
     - high
     - OpenSTA grounds coupling capacitors, so a bus with quiet held aggressors is 15 % to 60 %
       faster than OpenSTA's figure and the 10 % gate fails on a correct design.
     - The SPEF path is compared with a direct run whose coupling capacitors are grounded. The gap
       between the quiet and the grounded run is reported.
     - ``quietline.export.timed_paths`` runs each example bus at N = 40 with every coupling capacitor tied to
       ground (``tests/lines/test_ladder_decks.py::test_grounded_ladder_ties_every_coupling_to_ground``) and sets
       OpenSTA's SPEF paths against it within 10 %, the worst path failing the run
       (``tests/export/test_timed_paths.py``). The ``coupling_1000`` fault in ``signoff/hd.toml`` scales the
       SPEF coupling by 1000 and fails the check. ``reports/paths.md`` gives every path and the
       grounding gap.
     - built
   * - DR-3 SDF path timed the receiver at the wrong slew
     - high
     - SDF carries no slew, so the receiver inv_2 was timed at 0.42 ns instead of 0.057 ns and
       the min path was 19 % long.
     - The SDF also annotates each receiver IOPATH from the same windows.
     - ``quietline.export.sdf`` writes the driver IOPATH, the INTERCONNECT and the receiver IOPATH of
       every victim line. ``tests/export/test_writers.py::test_sdf_path_is_the_hand_sum_of_its_annotations``
       has OpenSTA read a written SDF with its SPEF and Liberty and checks the min and max path
       against the sum of the three annotations. ``quietline.export.timed_paths`` sets the SDF min and max
       paths of every bus that has an SDF against the direct in-phase and out-phase runs within
       10 % (``reports/paths.md``). Since the arrival tables of issue 22 no example bus of the CI
       sample has an SDF, because the out-phase rise near-end arrival table is left out in every
       kit and topology, so the ``sdf_min_max`` fault in ``signoff/hd.toml`` fails the writer's own
       test above instead of the path check.
     - built
   * - DR-4 Out-phase windows aligned at the inputs
     - high
     - On a two-line hd buf_8 bus at 200 um the far end crossed before the aggressor moved, so
       out-phase came out faster than quiet.
     - Aggressor inputs are shifted so that the driver outputs cross 50 % together. The delay is
       taken at the last crossing, a waveform that crosses more than once is flagged, and the order
       of the modes is checked on raw samples.
     - In ``tests/crosstalk/test_production.py`` the two-line hd buf_8 bus at 200 um gives out-phase far-end
       delay above both quiet levels and in-phase below them on both edges, and the out-phase
       windows start their aggressors by the cell's own delay difference
       (``test_out_phase_far_end_is_later_than_quiet``,
       ``test_aggressors_are_aligned_at_the_driver_outputs``). ``quietline.crosstalk.surrogate`` checks the
       order on the raw far-end delays of every sample at both quiet levels and lists each sample
       that breaks it with its values in ``reports/surrogate.md``
       (``test_order_breaks_name_the_quiet_level``).
     - built
   * - DR-5 R_drv gated against the kit's delay slope
     - high
     - The kit's delay slope falls with load and differs from these device models by 12 % to
       19 %, so most cells would have been dropped.
     - Reduced drivers are played back against the transistor netlist at one load, within 10 %.
       The kit figure is a reported ratio, and signoff's arcs check catches the buf_8 fault.
     - The buf_8 fault ``buf8_long_nmos`` in ``signoff/hdll.toml`` fails ``arcs``.
       ``quietline.library.reduction`` plays every reduced driver back on an ideal N = 40 line against the
       transistor netlist. ``tests/library/test_reduction.py`` holds the bound at 9.5 % and 10.5 % on delay
       and slew, R_drv against a hand calculation from a kit row, and real playbacks of hd inv_2
       and buf_8. ``reports/reduction.md`` gives every cell and edge with its kit ratio. A cell
       and edge that misses stands on ``signoff/pending`` with its error. Since the reduced driver
       of Dartu, Menezes and Pileggi (DR-29) none does.
     - built
   * - DR-6 Three-line deck unequal to the analytic model
     - medium
     - Outer lines at the edge value and the victim at the middle value moved t50 from 11.0 ps to
       28.6 ps while m0 stayed equal, so the moment check was blind.
     - Every line of a topology carries the same ground capacitance, and the drawn bus is reported
       apart.
     - Every line of a generated bus takes ``cline``, and ``tests/lines/test_ladder_decks.py`` sums each line's
       ground capacitance. ``python -m quietline idealised`` checks m0 and m1 of every topology and
       mode within 1 % and reports the Pade delay and slope. The drawn three-wire bus, whose outer
       wires take the wire model's edge value, is a production deck variant that
       ``tests/lines/test_wires.py`` and ``tests/crosstalk/test_production.py`` check element by element, and
       ``reports/drawn_bus.md`` sets it beside the equal bus at one point.
     - built
   * - DR-7 CI over its 60 minutes on 2 cores
     - high
     - One model load per adaptive sample and faults that re-ran whole steps made CI about
       83 minutes.
     - The surrogate samples in rounds of eight points, with one deck a topology and round. Faults
       run their target check on the cache, and CI prints each step's wall time.
     - ``tests/library/test_drivers.py::test_model_loads_per_cell`` counts the model loads of a cell.
       The surrogate samples in rounds, one deck a topology and round whatever the count of
       workers (``tests/crosstalk/test_surrogate.py::test_one_deck_a_topology_and_round_whatever_the_workers``),
       stops at 60 simulations a cell (``test_stop_rule``), and CI prints its wall time. The CI
       times are in ``doc/budget.rst``.
     - built
   * - DR-8 Exact opposite-drive peak checked on same-direction decks
     - medium
     - Same-direction N = 40 decks gave 0.244, 0.397 and 0.336 E against the exact 0.268, 0.400
       and 0.382 E.
     - An opposite-end deck variant serves the exact peak, the opposite-direction tables and the
       2c fault.
     - ``tests/lines/test_ladder_decks.py`` and the idealised peak check hold the exact peaks within
       2 % on opposite-end N = 40 decks of all three topologies, and the ``drop_2c`` fault in
       ``signoff/hdll.toml`` fails the check. The opposite-direction tables are not built, and the
       surrogate writes same-direction tables only.
     - built but for the tables
   * - DR-9 Pending rows of the full run undecidable in CI
     - medium
     - A row for a cell that CI never simulates either fails CI for good or is skipped silently.
     - Each row names its cells. A run judges only the rows of its own cells and prints the rest as
       not measured.
     - Each left-out table stands as ``quietline:tables:KIT/CELL/TOPOLOGY/OUTPUT``.
       In ``tests/crosstalk/test_verify.py`` a row of a cell outside the run prints as not measured
       and passes (``test_a_row_of_a_cell_outside_the_run_is_not_measured``), an unlisted miss
       fails, and a listed row that passes fails the run.
     - built
   * - DR-10 Cache key without the simulator version
     - medium
     - The first line of ``ngspice --version`` is a row of asterisks, so every release gave the
       same key.
     - The key holds the whole version output, the resolved binary path and its content hash.
     - In ``tests/simulation/test_pool.py`` a stub ngspice of another release, and a stub with the
       same version text, each miss the cache.
     - built
   * - DR-11 Moment check on the production ladder
     - medium
     - The ladder's own m1 error is 2.2 % at N = 3 and 0.8 % at N = 5, against a 1 % bound.
     - The moment check runs on N = 40 decks.
     - The idealised moment check runs on N = 40 decks, where every m0 and m1 lay within 0.045 %
       of the core in the CI run of 29b59ba. The ``mode_swap`` fault in ``signoff/hdll.toml`` fails it.
     - built
   * - DR-12 Convergence re-run bound and time step
     - medium
     - At a 20 ps maximum step a 62.8 ps delay moved 0.58 ps and a glitch peak 73 mV on re-run.
     - The maximum step is a thousandth of the window or less, and the budget gives measured step
       times.
     - ``tests/simulation/test_pool.py`` holds the re-run bounds just inside and just past 0.5 %, 0.2 ps and
       1 mV. The first deck of each library's first cell, the ladder study's three-line
       same-direction N = 40 deck and the idealised three-line same-direction moment deck are
       re-run in every build. Ideal-source decks integrate with the trapezoidal rule, because Gear
       overshot after the ideal step. The two-line opposite-end peak at N = 40 and eta 1 was
       0.2699 E in the CI run of fac03f3 (Gear) against the exact 0.2679 E, and is 0.2680 E in
       the CI run of 29b59ba (trapezoidal rule).
     - built for the driver decks, the ladder study and the idealised checks

Review of the first landing
===========================

The first landing was tried as a new user would, its figures were checked against independently
written decks, and its code and tests were read against the project's rules. Thirteen of its findings
concern this tree's parts.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR-13 The paper's opposite-direction tables belong to another ladder
     - medium
     - Tables 1 to 3 disagreed with the T-ladder by up to 70 points. Table 1 at n = 1, eta 0.4,
       N = 1 prints 33.0 % where the T-ladder gives 6.9 %.
     - The study runs an end-loaded ladder, with C/(2N) and Cc/(2N) at both ends of each step,
       beside the T-ladder and prints both beside the paper. Production N stays on the T-ladder.
     - ``tests/lines/test_ladder_study.py`` holds the end-loaded entry within 0.2 point of 33.0, both ladders equal
       on a same-direction delay at N = 1, 3 and 10, and the end-loaded jump n eta/(1 + n eta)
       against the ladder's own peak. ``reports/ladder.md`` counts the printed entries each ladder
       reproduces.
     - built
   * - DR-14 Quiet delay depends on the held level
     - high
     - On the three-line hdll buf_8 bus at eta 7.5 and 1000 um, a rising victim took 211.3 ps with its
       neighbours held high and 225.5 ps held low, 6.7 % apart.
     - Quiet-start and quiet-end windows are measured for both edges, and the SDF typ takes the
       slower.
     - Every production deck holds both quiet levels (``tests/crosstalk/test_production.py::test_window_table_follows_the_design``),
       and the order check runs at both (``test_out_phase_far_end_is_later_than_quiet``).
       ``reports/drawn_bus.md`` gives both levels on that bus in both kits, and the surrogate
       writes a table of each. The SDF writer takes the slower of the two levels for typ
       (``tests/export/test_sdf.py::test_triples_by_hand``).
     - built
   * - DR-15 The production deck's step was not converged
     - high
     - Halving a thousandth of the window moved an in-phase rise by 1.2 % and a glitch peak by
       5 mV, past the re-run bounds.
     - Each window's maximum step follows from its fastest expected edge by a rule fixed in a
       convergence study at the corners of the range. The first deck of every cell and topology is
       re-run.
     - ``python -m quietline steps`` (``quietline/crosstalk/convergence.py``) runs the corners at 5, 10, 20
       and 40 steps an edge with their re-runs and chooses 20, with the trapezoidal rule. Its table
       and deck times are in ``doc/budget.rst``. The surrogate's first deck of every cell and
       topology is re-run in every build. ``tests/crosstalk/test_production.py::test_window_timing_by_hand``
       and ``test_window_timing_takes_the_fastest_edge_in_both_orders`` hold the rule, and
       ``tests/crosstalk/test_convergence.py`` the choice of the coarsest candidate in both orders.
     - built
   * - DR-16 Weak drivers refused on long buses
     - high
     - inv_2 on a 2000 um three-line bus at eta 15.3 loads its driver with 0.47 pF, outside its
       0.229 pF table, so the aggressor alignment could not be looked up.
     - Each cell's load axis ends at its kit max_capacitance, and each twin pair's length axis at
       99 % of the length at which the three-line bus at the largest eta reaches the smaller
       max_capacitance of the twins.
     - ``quietline.lines.wires.length_bound`` and ``quietline.library.length_axes.pair_bounds`` give
       the axis end. ``tests/lines/test_wires.py`` holds the bound against a hand calculation, and the a22oi_1 pair from the kits' max_capacitance,
       whose load at the axis end stays below both twins' limits in either order.
       ``reports/wires.md`` gives every pair's axis. ``tests/library/test_drivers.py``
       (``test_load_axis_ends_at_max_capacitance_above_and_below_the_kit_index``) ends the load
       axis at max_capacitance where the kit's index ends below it and above it.
     - built
   * - DR-17 CI over budget with twelve cells
     - high
     - At 53 s to 224 s a cell on 2 cores, the twelve cells' refined arc sets and side states
       took 33 to 47 minutes, and each production deck parsed the kit Liberty again.
     - All side states of a pin share a deck, only the slowest state is refined, the kit Liberty
       is parsed once a process, and CI prints the NLDM time of each cell and arc set.
     - ``tests/library/test_drivers.py`` holds the three rules
       (``test_every_side_state_of_a_pin_shares_its_decks``,
       ``test_slowest_state_chosen_and_others_refined_only_near_it``,
       ``test_kit_liberty_is_parsed_once_a_process``). The NLDM times of each cell are in
       ``doc/budget.rst`` with the run that made them.
     - built
   * - DR-18 A select pin of both senses stops characterisation
     - high
     - mux2_1's S is positive unate with A0 = 0, A1 = 1 and negative unate with A0 = 1, A1 = 0,
       and the slowest-state selection raised on it.
     - Such a pin gets two timing groups, positive_unate and negative_unate, each the slowest of
       its own states.
     - ``tests/library/test_drivers.py`` holds the two groups
       (``test_select_pin_of_two_senses_gives_two_groups``), and
       ``tests/library/test_liberty_writer.py`` (``test_select_groups_read_back_against_hand_decks``)
       reads both S groups of hd mux2_1 back and compares them with written-out decks. mux2_1 of
       both kits passes signoff's logic, liberty and arcs checks in CI.
     - built
   * - DR-19 The production N was computed but not read
     - medium
     - A production deck took N from its caller, and a test built one at N = 5.
     - Every production deck reads ``build/ladder/production_n``. Another N is refused, and N = 40
       is allowed as the reference of direct runs.
     - In ``tests/crosstalk/test_production.py::test_production_deck_takes_the_study_n`` a deck
       asked for N = 5 is refused and a deck without a size takes the study's N.
       ``test_production_deck_without_a_ladder_study_fails`` fails a deck whose build has no
       ladder study, and the bus tests take the N of ``reports/ladder.md``. The surrogate's decks never name N.
     - built
   * - DR-20 Cache hits skipped a tightened check
     - low
     - After the settle share was tightened, every cached deck still passed.
     - The key holds the settle share, the failure messages, the re-run bounds and settings, the
       expected measures and the settle rails. A damaged entry is moved aside and run again, an
       entry is written only when absent, and a deck that was simulated is never logged as cached.
     - In ``tests/simulation/test_pool.py`` a changed share, pattern, bound, re-run reltol or step
       divisor misses the cache. Fourteen kinds of damage are moved aside and run again, and a
       second write of one key keeps the first record.
     - built
   * - DR-21 Accuracy rows could stand on the pending list
     - medium
     - ``quietline:review:DR-1 held-out worst 7%`` and a row with a wildcard configuration name
       both passed the list's check.
     - The check knows every accuracy key with wildcards, refuses a measured miss on one, and
       takes "not built yet" only for a part whose files do not exist.
     - In ``tests/test_pending.py`` each of those rows fails, the same rows without a miss stand
       only while their part has no code, and the project's own list passes.
     - built
   * - DR-22 The driver's SDF IOPATH lost its mode
     - high
     - hdll buf_8 on the three-line bus at eta 7.5 and 1000 um sees 11.5 fF in-phase and 221.5 fF
       out-phase. An IOPATH from the NLDM table at one load put the min path about 150 ps above
       the direct in-phase run.
     - The driver triple is the surrogate's own driver part of in-phase, the slower quiet level
       and out-phase. NLDM only shifts it to another input transition, at the grounded load.
     - ``tests/export/test_sdf.py::test_triples_by_hand`` and
       ``test_transition_shift_moves_every_driver_value`` hold the triples and the shift by hand.
       ``tests/export/test_writers.py::test_transition_shift_by_hand`` takes the shift from the cell's
       own table at the grounded load of a bus through the arc that the tables name. The SDF
       paths of the hd two-line buf_8 buses agree with the direct runs within 10 %
       (``reports/paths.md``), where ``reports/writers.md`` prints the written triples' paths.
     - built
   * - DR-23 One maximum step for all windows
     - high
     - ngspice takes one maximum step a transient, so the step of the fastest window applied to
       every window, and a deck at 2000 um and eta 15 grew from 8,000 to about 128,700 points.
     - Each window is its own transient from its own DC start state, with its own length and
       maximum step.
     - ``tests/crosstalk/test_production.py::test_each_window_has_its_own_stop_and_step`` and
       ``test_a_second_point_in_a_deck_matches_its_own_deck`` hold the rule. ``doc/budget.rst`` prints the step
       and stop time of each window of the three-line hdll buf_8 deck at eta 15.3 and 2000 um and
       its time on one core against the old deck.
     - built
   * - DR-24 Twins on different length axes
     - medium
     - Bounded by each cell's own max_capacitance, hdll a22oi_1 would end at 175 um and hd
       a22oi_1 at 362 um.
     - Both twins of a pair share one length axis and one held-out set.
     - ``length_bound`` takes both twins and returns one end, the same in either order
       (``tests/lines/test_wires.py``). The surrogate samples both twins on one box and the held-out
       points depend on the pair's box and the seed alone, so both twins are judged at the same
       points (``tests/crosstalk/test_verify.py::test_held_out_points_are_not_the_fit_points``), and the
       twin ordering of ``reports/verify.md`` compares them point by point.
     - built
   * - DR-25 Length axis ending on max_capacitance
     - low
     - The kit's last load index lies just below max_capacitance in four cells (hdll a22oi_1
       0.0453286 against 0.0453290 pF).
     - The load axis ends at max_capacitance exactly, and the length axis at 99 % of its bound.
     - The length axis ends at 99 % of the bound (``tests/lines/test_wires.py``), and the load axis at
       max_capacitance whether the kit's last index lies below or above it
       (``tests/library/test_drivers.py``).
     - built

Review of the second and third landings
=======================================

The landing of f3306b6 was run again from a clean clone, with a full ``make models``, a probe of bad
inputs and a reading of the code. Fifteen findings came of it, DR-26 to DR-40, the last five from a
reading of the revised design. The figures of the failing cases are the review's own runs. A finding
whose part is not built yet stands in ``signoff/pending`` as ``quietline:review:DR-N``, and
``quietline.pending`` names the function or file that will hold its code, so the row must come off
once that code exists.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR-26 Out-phase aggressors misaligned with the victim
     - high
     - The victim's near end crossed 50 % 14 ps to 130 ps after the falling aggressors' on the
       buf_8 buses, and the out-phase rise slew jumped from 186.2 ps to 132.5 ps between 521 um
       and 586 um on the hd ring at eta 1.74.
     - An alignment transient in every deck drives each driver on its own line with its
       neighbours grounded through the mode's Miller factor. The input shifts follow from its
       near-end delays, and the coupled skew is reported.
     - ``reports/alignment.md`` sweeps the hd ring at eta 1.74 from 400 um to 800 um and at
       400.7 um from eta 1.5 to 3, 23 points a line, with both alignments. The largest step between
       neighbours fell from 8.22 and 7.80 bounds with the NLDM alignment to 0.04 and 0.02 with the
       transient, which was kept. ``tests/crosstalk/test_production.py::test_alignment_transient_against_a_hand_elmore_estimate``
       sets the transient's near-end delays on the two-line hd inv_2 bus at 200 um against a hand
       Elmore estimate of driver and line, and ``test_a_slower_aggressor_driver_starts_earlier_by_the_difference``
       shifts a 50 ps slower aggressor 50 ps earlier in both orders and every topology.
     - built
   * - DR-27 Non-monotone windows not flagged
     - medium
     - The far end crossed 20 % three times and the near end 50 % three times on the hd ring at
       eta 4.54 and 1143 um, and the flag on a second far-end 50 % crossing never fired.
     - Every window counts its 20, 50 and 80 % crossings at both ends and flags more than one.
     - ``tests/crosstalk/test_production.py::test_a_window_with_a_dip_below_twenty_percent_is_flagged``
       runs a deck whose far end dips below 20 % and finds it flagged, and
       ``test_more_than_one_crossing_at_any_level_is_flagged`` and
       ``test_garbled_or_missing_crossing_counts_fail`` hold the count. The surrogate report gives
       the share of windows that are not monotone for each table.
     - built
   * - DR-28 The prior misses the wire part by 7 to 50 bounds
     - high
     - With (log eta, log L) inputs the regression left the hd ring's quiet-start rise wire part,
       a smooth 9.7 ps, 46.8 % off.
     - The driver and wire parts of the prior come from the moments of the driven line at both
       ends. The regression's inputs are chosen for each cell and topology by leave-one-out on
       the fit's own samples.
     - ``tests/crosstalk/test_surrogate.py::test_both_ends_of_the_prior_against_elmore_delays_by_hand``
       sets the near-end and far-end prior against both ends' Elmore delays of one line, and
       ``tests/lines/test_analytic.py::test_near_end_moments_match_the_series`` the near-end
       moments against a sympy series. ``test_least_leave_one_out_error_chooses_the_inputs`` takes
       two candidates with unequal errors in both orders, and
       ``test_inputs_are_chosen_by_leave_one_out_on_the_fits_own_samples`` lets the choice follow
       the samples. The surrogate report names the inputs chosen for each cell and topology.
     - built
   * - DR-29 One Thevenin ramp for all loads
     - medium
     - The fitted source left 13 % to 26 % against the project's own tables, and buf_8's
       playback slew missed by 11.5 % to 13.5 % in both kits and edges.
     - The reduced driver takes the form of Dartu, Menezes and Pileggi, a ramp and R_d fitted at
       each load index and read at the effective capacitance of the line's pi model.
     - ``quietline.library.reduction`` plays every cell and edge back at three lengths of its twin
       pair's axis and gates the middle one. ``tests/library/test_reduction.py`` holds one fitted
       point against a hand calculation from a kit row, the 1 % bound on the fit's own points just
       inside and just past, ramps between load indices and in the last interval, a load past
       max_capacitance, garbled and missing tables, and real playbacks of hd inv_2 and buf_8.
       ``tests/lines/test_pi_load.py`` holds the pi model's response against direct integration
       and an iteration that does not settle in its count. In the reduction run made for this
       change on the libraries of the full build at 29fb976, all twenty-four met the bound, the
       worst at +7.85 % (hdll a22oi_1 fall delay).
     - built
   * - DR-30 Writers can read tables of another fit
     - medium
     - After the surrogate ran again, ``build/tables`` still held the tables that the previous
       fit's check had published, and the writers read them.
     - The surrogate writes only ``build/surrogate``, whose summary names the fit's id. The
       unseen-point check publishes ``build/tables`` with that id in every file, and the writers
       and timed paths refuse a file of another fit.
     - ``tests/export/test_writers.py::test_a_surrogate_run_without_the_check_stops_the_writers_with_one_line``
       runs the writers on a build whose published tables carry another fit's id and gets one
       line naming both. ``test_tables_of_another_fit_are_refused_with_one_line`` and
       ``test_published_tables_without_a_fit_in_the_build_are_refused`` refuse the tables at the
       reader, and ``tests/crosstalk/test_tables.py::test_a_fit_stamp_depends_on_the_tables_and_not_on_their_order_or_old_stamp``
       gives the id its rule.
     - built
   * - DR-31 Interrupted runs leave ngspice behind, and failed steps leave stale outputs
     - medium
     - SIGTERM to the Python process, or SIGINT to it alone, left ngspice running with parent 1,
       and a failed ``wires`` run kept the previous ``model.json``, which the ladder study then
       read.
     - Every ngspice, Magic, OpenSTA, Yosys and signoff run has a process group of its own, which
       the command ends on SIGINT, SIGTERM and any failure. Every step removes its earlier
       outputs when it starts and renames its staged outputs into place when it passes. A cache
       entry carries the SHA-256 of its values.
     - ``tests/simulation/test_signals.py::test_signal_to_the_command_alone_ends_its_ngspice_runs`` sends
       each signal to the command alone, with one and two workers, and finds no run left, status
       143 or 130 and one line. ``tests/lines/test_wires.py::test_a_failing_wire_model_leaves_no_model_behind``
       and ``tests/lines/test_ladder_study.py::test_a_failed_study_leaves_no_production_n`` fail a step and
       find no output behind, and ``tests/simulation/test_outputs.py`` holds the staging rule.
       ``tests/simulation/test_pool.py::test_cause_leads_the_failure_then_the_log`` and
       ``test_entry_whose_values_miss_their_digest_is_simulated_again`` cover the error text and
       the digest.
     - built
   * - DR-32 No two-input gate in the library
     - medium
     - ABC stopped on the four-bit adder with "could not match both phases of AIG node 9".
     - The libraries hold nand2_1 and nor2_1 of both kits.
     - ``signoff run`` signs off both gates in each kit's library with the six pairs.
       ``tests/test_main.py::test_models_characterises_the_two_input_gates_with_the_twin_pairs``
       and ``tests/library/test_reduction.py::test_the_two_input_gates_get_no_reduced_driver``
       hold the cell lists, and the writers map the adder, the multiplexer and the buffered word
       onto both libraries with ABC's cell counts in ``reports/writers.md``.
     - built
   * - DR-33 Interpolation where two side states cross
     - low
     - Where the slowest side state of hdll mux2_1 changes between grid points, bilinear
       interpolation of the written tables missed the simulated slowest state by up to 1.78 of the
       refinement allowance.
     - Each written table takes its own largest simulated state at each point, and refinement
       judges the tables as they are written. The misses came from the transitions, which were
       taken from the state whose delay was the larger and so jumped where two states' delays
       crossed, with rise transitions 7 % to 20 % apart. No added point interpolates a jump.
     - ``tests/library/test_drivers.py::test_crossing_just_past_the_allowance_adds_a_point`` and
       ``test_crossing_just_inside_the_allowance_adds_none`` take the measured crossings of mux2_1
       in both kits (``tests/cases/mux2_1_crossing.json``), in both orders of the states, with the
       other state's difference scaled to 0.51 and 0.49 of the allowance.
       ``test_mux2_1_crossing_missed_as_written_before_and_holds_as_written_now`` and
       ``test_refinement_that_does_not_converge_fails_with_the_cell_pin_and_point`` cover the rest.
       Every side state run again directly at every midpoint of the written mux2_1 grids put the
       worst miss at 0.40 (hdll) and 0.36 (hd) of 5 % or 2 ps, where the old tables missed by
       1.77 and 1.07.
     - built
   * - DR-34 Wire and receiver parts split on a shelf
     - medium
     - Kept receiver-part tables of the buf_8 rings missed a second draw of points by up to 30.7 %
       where the far end sits on a shelf near 50 %.
     - The tables hold arrivals at the near end, the far end and the receiver output, each under
       the bound, and the parts are their differences.
     - The tables hold arrivals (``production.ARRIVALS``), each measured from the driver input, and
       ``tests/crosstalk/test_production.py::test_arrivals_and_parts_by_hand`` holds the parts as
       their differences. ``tests/crosstalk/test_verify.py::test_a_miss_is_left_out_and_parts_are_reported_without_a_gate``
       judges the arrivals and reports the parts, and
       ``tests/export/test_writers.py::test_sdf_of_a_bus_from_the_arrival_tables_reads_back_with_a_hand_triple``
       writes an SDF from arrival tables and reads one INTERCONNECT triple back against a hand sum.
     - built
   * - DR-35 Eight held-out points a topology let missing tables through
     - high
     - A second draw of 16 points a topology found 21 of the 176 kept buf_8 tables missing their
       bound, by up to 6.15 bounds.
     - The check takes sixteen held-out points a topology, and a table whose predictive deviation
       passes its bound at any node is left out as uncertain.
     - ``quietline.crosstalk.verify`` draws 16 points a topology.
       ``tests/crosstalk/test_verify.py::test_a_ratio_just_past_one_is_left_out_and_one_just_under_kept``
       leaves a table out at a ratio of 1.001 and keeps it at 0.999, and
       ``test_a_held_out_point_of_the_fit_fails_before_any_run`` refuses a held-out set that shares
       a point with the fit.
     - built
   * - DR-36 Out-phase alignment looks loads up past max_capacitance
     - high
     - With a Miller factor of 2 the victim of hdll a22oi_1 on the three-line bus at eta 15.39 and
       171 um drives about 84 fF against a table that ends at 45.3 fF.
     - The alignment reads no table. It measures each driver's near-end delay in the alignment
       transient of the deck.
     - The alignment transient reads no table, so no load is looked up at all. The copies of each
       topology and their Miller factors are held by
       ``tests/crosstalk/test_production.py::test_copies_of_each_topology`` and ``test_miller_factors``.
     - built
   * - DR-37 Correcting the coupled near-end skew is ill-posed
     - high
     - A linear correction for hdll a22oi_1 at eta 7.54 and 100 um left 193 ps of a 254 ps skew.
     - The drivers' own near-end delays are aligned with Miller-grounded neighbours, and the
       coupled skew is reported, not gated.
     - ``tests/crosstalk/test_production.py::test_coupled_near_end_skew_is_recorded_not_gated``
       records the skew of every window, and the surrogate report gives its range for each
       topology and mode. The sweep of DR-26 found the out-phase skew at 27 ps to 65 ps with the
       transient alignment, against 44 ps to 96 ps with the NLDM alignment.
     - built
   * - DR-38 CI sample and full build share configuration names
     - medium
     - ``signoff/hdll_corners.toml`` and a full-build ``signoff/models/hdll_corners.toml`` would
       share ``build/signoff/hdll_corners/`` and their pending keys.
     - The full build's configurations are named ``hdll_all_corners`` and ``hd_all_corners`` and
       run by their own make target.
     - ``signoff/models/hdll_all_corners.toml`` and ``signoff/models/hd_all_corners.toml`` include
       the full build's locked limits, and ``make signoff-models`` runs them after ``make models``.
       ``signoff/hdll_corners.toml`` and ``signoff/hd_corners.toml`` include the sample's and run in
       ``make signoff``. ``tests/test_pending.py`` holds that the sample reads only its own rows of
       cells left out and the full build only its own. ``make models`` and ``make signoff-models``
       have not been run with these configurations.
     - built
   * - DR-39 A second out-phase transient breaks the surrogate's line
     - medium
     - Running the out-phase windows twice would take the surrogate and held-out line from about
       12.5 to 14.3 to 16.2 minutes.
     - The alignment transient replaces the second run.
     - The alignment runs as its own short deck before each production deck, with the driver copies
       alone on their lines. In the sweep of DR-26 the alignment decks took 20.6 s of ngspice
       against 582 s for their production decks. ``python -m quietline steps`` was run again with
       the alignment and chose 10 steps an edge (``doc/budget.rst``), and the CI step times stand
       in the budget table.
     - built
   * - DR-40 The two-input gates and corners had no locked limits
     - medium
     - The locked limits files listed the six pairs at tt alone, and a configuration cannot add
       cells to an included file.
     - The lock lists nand2_1 and nor2_1 at tt and holds limits files for the CI corner sample and
       the full build's corners.
     - ``signoff lock`` passes on the tree, and ``signoff validate`` reads each of the six locked
       limits files and both configurations as valid.
     - built
   * - DR-41 Sobol points miss the steepest corner
     - high
     - Five published tables missed by up to 10.5 bounds at large eta on long lines.
     - Fixed held-out points there, and steep sampling choices.
     - ``sobol_only`` and ``deviation_only`` faults.
     - built
   * - DR-42 A stray between samples at the largest eta
     - high
     - hd clkbuf_4's ring out-phase fall slew was published 5.89 % high at 277.7 um.
     - Five fixed points there leave the table out.
     - ``sobol_only`` fault.
     - built for leaving it out

Second review
=============

A second reading of the design raised three cases, with no simulation behind them. Each was run on
the shortest deck that could show it, and the runs and their figures are in
``reports/second_review.md``. The SDF writer holds the rule of each case, and the state says what
of it is built and tested.

.. list-table::
   :header-rows: 1
   :widths: 6 22 24 20 20 8

   * - Case
     - Concern
     - What the run showed
     - Rule for the part
     - Test or run
     - State
   * - 1 Receiver SDF triple out of order
     - On a slow far end with a shelf near 50 %, an inv_2 whose threshold is off 0.9 V shifts the
       receiver part by tens of picoseconds, so its in-phase, quiet and out-phase values need not
       be ordered and the SDF writer would refuse a correct triple.
     - At the point named, the hd and hdll buf_8 rings at eta 15.3 and 2000 um, the receiver parts
       came out ordered on both edges. The far ends there cross 50 % more than once or spread their
       49 % and 51 % crossings by 41 ps to 152 ps, so the order is not assured elsewhere.
     - The receiver IOPATH carries the quiet receiver delay in all three places, and each mode's
       difference from it is added to that mode's INTERCONNECT value, where the order is checked.
     - ``tests/export/test_sdf.py::test_receiver_out_of_order_on_correct_data_is_moved_into_the_interconnect``
       writes an ordered SDF from receiver parts of 60, 50 and 45 ps.
     - built
   * - 2 Outer lines annotated from the middle line's table
     - The three-line tables have only the middle line as victim, so outer lines annotated from
       them get typ and max wire delays near twice the true ones.
     - On an N = 40 ideal three-line bus at eta 15.3, an outer victim reaches 50 % at 4.1 RC quiet and
       10.6 RC out-phase, the middle one at 10.0 RC and 23.2 RC. The case holds.
     - An outer line is measured as a victim with its own tables, unseen points and path
       comparison. Until these pass, outer lines are left out of the SDF.
     - ``quietline.export.example_buses`` names the middle line alone as the three-line bus's victim, and the SDF
       annotates victim lines only (``tests/export/test_sdf.py::test_sdf_reads_back_with_a_hand_value``
       finds no annotation of a line left out). Outer lines are not measured as victims.
     - built for leaving them out
   * - 3 Tables without input pin or transition
     - The crosstalk tables include the driver's delay, yet have no input pin or transition
       axis, so a bus driven through another pin or at another slew gets a wrong delay.
     - On the hd buf_8 two-line bus at 200 um, the driver part of the in-phase rise went from 84.6 ps to
       159.8 ps between input transitions of 0.05 ns and 0.4 ns, while the out-phase less quiet
       difference stayed within 2 ps. The case holds.
     - Each table states its reference pin and input transition. The SDF takes the NLDM delay at
       the actual pin and transition and adds the mode's change of driver delay from the quiet
       case.
     - Every table file names the pin, side state and sense of each edge and the input
       transition (``quietline.crosstalk.tables``). The SDF writer shifts the driver triple by the NLDM
       difference between the bus's transition and the tables' through the arc that the tables
       name (``tests/export/test_writers.py::test_transition_shift_by_hand``). A bus driven through
       another pin is not written.
     - built

Findings of this landing
========================

A run of this landing showed a fault in the design itself. It is written here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 22 8

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - L-1 Aggressors aligned at the total load
     - high
     - On the two-line hdll buf_8 bus at 2000 um, the out-phase rise window shifted the falling
       aggressor by the cell's rise less fall delay at the line's total load. The victim's driver
       output crossed 50 % near 0.40 ns and the aggressor's near 0.60 ns, so the victim's near end
       was pulled back below 50 % once the aggressor fell. Its last crossing, and so the driver
       part, jumped from 184.4 ps at eta 1.54 to 460.7 ps at eta 2.45, and the driver and wire
       parts of the out-phase tables missed the unseen-point check. In the surrogate run of
       c30b784, 38 of the 204 tables of the buf_8 pair missed.
     - The delays of the alignment are read at the line's effective capacitance, from its pi model
       and the cell's own transition table, instead of its total load.
     - ``tests/crosstalk/test_production.py::test_pi_model_of_an_open_line_by_hand`` and
       ``test_effective_load_by_hand``. In the run of the same tree with this fix, the near end
       of the case above crossed 50 % once at both etas, 28 of the 204 tables missed, and the hd
       two-line buses could be written to SDF.
     - built
