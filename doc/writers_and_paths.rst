Writers, tool runs and timed paths
==================================

The writers turn the published tables into files that OpenSTA reads, on example buses that a user
could draw. OpenSTA and Yosys then read every file written, and the timed paths set OpenSTA's path
delays against direct ngspice runs of the same buses. The example buses are
``quietline.export.example_buses``, the file writers ``spef`` and ``sdf``, the writers' step
``writers``, the tool runs ``tools`` and the timed paths ``timed_paths``, all in
``quietline.export``. The tool scripts are under ``tcl/`` and the designs under ``verilog/``.

Example buses
-------------

``python -m quietline writers`` writes the two-line and the three-line bus of each kit's buf_8, and
``--cell a22oi_1`` those of a22oi_1. ``make models`` writes the buses of both pairs, and the CI
sample those of buf_8 alone. Every line of a bus has its own driver, a wire of the wire model and the
same kit's inv_2 as receiver. Each bus sits at the middle of the eta axis and near two lengths of
its pair's own axis, moved to the log midpoint of a table cell so that lookups interpolate in both
axes. A bus is named after its topology, cell and length, as ``bus_two_buf_8_193um``. Both lines of
the two-line bus are victims, since the bus is symmetric, and of the three-line bus only the middle
line. The ring has no drawn layout and gets no example.

.. list-table::
   :header-rows: 1

   * - Pair
     - Length axis
     - Buses near
   * - buf_8
     - 20 um to 2000 um
     - 200 um and 1000 um
   * - a22oi_1
     - 20 um to about 171 um, on hdll's 0.045 pF
     - 40 um and 120 um

The a22oi_1 pair is the weak driver among the example pairs, so its buses time the paths of a cell
whose own delay outweighs its wire.

Drivers with side inputs
------------------------

The table files name, for each edge of the line, the input pin switched, the levels of the side
inputs and the sense. Each driver of an example bus switches that pin, and its Verilog ties every
side input to its level as a constant, ``1'b1`` or ``1'b0``. OpenSTA reads the constants as logic
levels without a warning, and they leave the named pin's arc as the only path from the bus input.
The SPEF has no net for a constant, and the SDF annotates the named pin's IOPATH. The direct runs of
the timed paths hold the side inputs at the same levels, and the path check fails on a direct run
whose arc is not the one in the Verilog.

One set of ties serves both edges, so the tables must name the same pin and side state for the
rising and the falling line. Tables that name another arc for each edge are refused with one line
that gives both. Both twins of buf_8 and of a22oi_1 name one arc for both edges. In the tables of
the run ``python -m quietline models`` at ec57788 on 2026-12-21, the a22oi_1 pair of both kits
switches A2 with A1 and B1 high and B2 low.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``build/writers/KIT/BUS/BUS.v``
     - the gate-level Verilog of the bus, with the drivers' side inputs tied to constants
   * - ``build/writers/KIT/BUS/BUS.spef``
     - IEEE 1481 SPEF with the production ladder of every line, in ohm and fF. Each line has R/(2N)
       at both ends and R/N between, and C/N to ground and Cc/N to each neighbour at every node.
   * - ``build/writers/KIT/BUS/BUS.sdf``
     - OVI 3.0 SDF of the victim lines, with the driver IOPATH, the INTERCONNECT and the receiver
       IOPATH as (min:typ:max) triples from the parts of the in-phase, slower quiet and out-phase
       arrival tables

SDF triples
-----------

The tables hold arrivals from the driver input's 50 % crossing at the near end, at the victim's far
end and at the receiver output. The SDF needs parts, which are their differences as
``production.parts`` takes them. The driver part is the near-end arrival, the wire part the far-end
arrival less the near-end one, and the receiver part the receiver arrival less the far-end one. Each
table value is read at the bus's eta and length before the differences are taken.

.. list-table::
   :header-rows: 1

   * - Annotation
     - min
     - typ
     - max
   * - driver IOPATH
     - the driver part of in-phase
     - the driver part of the slower quiet level
     - the driver part of out-phase
   * - INTERCONNECT
     - the in-phase wire part, plus the in-phase receiver part less the quiet one
     - the wire part of the slower quiet level
     - the out-phase wire part, plus the out-phase receiver part less the quiet one
   * - receiver IOPATH
     - the receiver part of the slower quiet level
     - the same
     - the same

The slower quiet level is the one of quiet-start and quiet-end whose receiver arrival, the whole
path from the driver input to the receiver output, is later, and a tie goes to quiet-end. The receiver carries its
quiet part in all three places, and each mode's difference from it goes into that mode's
INTERCONNECT. The tables state the input transition they were measured at. Where
the bus's input transition differs, the driver's triple is shifted by the NLDM difference at the
grounded load, through the arc that the tables name.

Only victim lines are annotated, which leaves out the outer lines of the three-line bus. A triple
that is not ordered is refused. An SDF needs every arrival table of its bus. Where the unseen-point
check left one out, for a miss or as uncertain, no SDF is written, and the bus stands on
``signoff/pending`` as ``quietline:sdf:KIT/BUS``. The writers' report and the timed paths' report
name every table that such a bus lacks, with the reason that the check gave.

Tool runs
---------

.. list-table::
   :header-rows: 1

   * - Run
     - Script
     - What it reads and reports
   * - OpenSTA on each Liberty file
     - ``tcl/sta_liberty.tcl``
     - every Liberty file under ``build/lib/KIT/``, at every corner written, alone. It lists the cells
       read, which must be every cell of the file.
   * - OpenSTA on the buses
     - ``tcl/sta_bus.tcl``
     - each written Liberty with every bus's Verilog and SPEF, and again with its SDF where one is
       written. It reports ``report_dcalc`` of every driver and receiver and ``report_checks`` of
       the min and max path of every victim line.
   * - Yosys mapping
     - ``tcl/yosys_map.tcl``
     - the designs of ``verilog/`` mapped onto each kit's library at tt_025C_1v80 with
       ``abc -liberty``
   * - OpenSTA on the mapped designs
     - ``tcl/sta_mapped.tcl``
     - the mapped netlist, timed against the same library

A tool run fails on a non-zero exit, on any line that is a warning or an error, on a missing report
section and on a report line that it cannot read. A mapped netlist fails on a cell outside the
library, and a design that names a cell the library lacks fails on one line that names the cell and
its instance. ``reports/writers.md`` gives every bus and design with OpenSTA's path delays and the
cells that ABC chose.

Designs
-------

No design names a cell. Each is plain Verilog, and the cells in the mapped netlist are ABC's choice.
Between them the designs are meant to map every cell kind of the libraries at least once.

.. list-table::
   :header-rows: 1

   * - Design
     - Logic
     - Mapping
   * - ``adder4``
     - a 4-bit ripple-carry adder with carry in and out
     - ``abc -liberty``
   * - ``mux4``
     - a 4-to-1 multiplexer on a binary select, the same four inputs on a one-hot grant as an AND-OR,
       and an active-low flag for the last input selected while enabled
     - ``abc -liberty``
   * - ``gated_word``
     - a 128-bit word NANDed with one enable, so that the enable drives 128 gates
     - ``abc -liberty`` with ``-constr`` and ``-D 300``

ABC inserts no buffer in a plain mapping. A lone ``assign y = a`` leaves a wire, and the adder and
the multiplexer map onto logic gates only. The buffers buf_8 and clkbuf_4 are chosen only by ABC's
buffering and sizing (``buffer``, ``upsize`` and ``dnsize``), which Yosys runs when ``abc`` is given
a constraints file. The constraints of ``gated_word`` drive every input from the kit's inv_2 and load
every output with 5 fF, and the delay target is 300 ps.

Timed paths
-----------

``python -m quietline paths`` runs the writers, then times every victim line of each example bus
from its driver's input to its receiver's output twice. OpenSTA times it once, and a direct N = 40
run of the production deck template on the extracted cell netlists times it again.

.. list-table::
   :header-rows: 1

   * - OpenSTA reads
     - Path
     - Direct run
   * - Liberty and SPEF
     - min and max
     - the same bus with every coupling capacitor tied to ground
   * - Liberty, SPEF and SDF
     - min
     - the coupled bus, in-phase
   * - Liberty, SPEF and SDF
     - max
     - the coupled bus, out-phase

OpenSTA with the Liberty and SPEF alone grounds every coupling capacitor, which is why those paths
are set against the grounded run. The gap between that run and the slower quiet level of the
coupled bus is reported as the error of ignoring crosstalk. The bound is 10 % on the whole path, the
worst path counts, and a miss fails the step. ``reports/paths.md`` gives every path.

The fault ``coupling_1000`` in ``signoff/hd.toml`` plants a fault in the SPEF writer and must fail
this check. The fault ``sdf_min_max`` exchanges min and max in every SDF triple. Where an example bus
has an SDF it fails the SDF min path here too. Its command runs the writer's own test,
``tests/export/test_writers.py::test_sdf_path_is_the_hand_sum_of_its_annotations``, which has OpenSTA
time an SDF written from hand-set triples and sets its min and max paths against their sums, so that
the fault is caught whether or not a bus of the build has an SDF.

Results of the full build
-------------------------

In the run ``python -m quietline models`` at b197f69 on 2026-12-21 the writers wrote the sixteen
example buses of buf_8 and a22oi_1 in both kits, and OpenSTA read every Liberty, Verilog and SPEF
without a warning. Every SPEF path met the grounded direct run within 2.85 %. Three buses have an
SDF, and their min and max paths met the in-phase and out-phase direct runs as below. The other
thirteen have none.

.. list-table::
   :header-rows: 1

   * - Bus
     - SDF min
     - SDF max
   * - hd ``bus_three_buf_8_193um``
     - +0.00 %
     - -0.03 %
   * - hd ``bus_three_buf_8_1010um``
     - +0.05 %
     - +0.04 %
   * - hd ``bus_two_a22oi_1_42um``
     - +0.04 %
     - +0.17 %

.. list-table::
   :header-rows: 1

   * - Buses
     - Why no SDF is written
   * - six buf_8 buses, both lengths of hdll's two-line and three-line buses and of hd's two-line bus
     - they lack ``arrival.out_phase.rise.near``, left out in five of the six kits and topologies
   * - six a22oi_1 buses
     - they lack ``arrival.out_phase.rise.receiver``, left out in both kits on the three-line bus
       and in hdll on the two-line bus
   * - hd ``bus_two_a22oi_1_122um``
     - its out-phase rise interconnect part is -46.3 ps, below the in-phase part of -1.9 ps, so the
       triple is not ordered and the writer refuses it

Yosys mapped all three designs onto both kits' libraries at tt_025C_1v80, and ABC chose every one
of the eight cells in some design. ``reports/writers.md`` gives the cell counts and arrivals.

.. list-table::
   :header-rows: 1

   * - Design
     - Cells that ABC chose in both kits
   * - ``adder4``
     - inv_2 12, nand2_1 13, nor2_1 26
   * - ``mux4``
     - a22oi_1 2, mux2_1 3, nand2_1 1, nand3_1 1
   * - ``gated_word``
     - buf_8 13, clkbuf_4 1, nand2_1 128

Not built yet
-------------

Outer lines of the three-line bus are not measured as victims, so they stay out of the SDF. The
buses are timed at tt_025C_1v80 alone, where the tables are built, and the Liberty files of the other
corners are read but time no bus or design.
