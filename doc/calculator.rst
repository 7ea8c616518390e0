Delay calculator
================

``idelcalc delay LIB CHAIN`` propagates a chain of cells through the NLDM tables of a merged
library and prints, for a rising and for a falling input, the delay and slew of every stage and
the path delay. The slew that leaves a stage is, by default, the chosen timing group's own, as in
the circuit. OpenSTA 3.1's slew merge is kept as a second mode. The same chain is written as a
Verilog netlist and an OpenSTA script, and a test holds every stage and path figure of the
calculator in the merge mode within 0.5 % of OpenSTA 3.1's ``report_checks`` on the same library.
The code is in ``src/timing/``.

Table lookup
------------

A table's axes are the ``variable_1`` and ``variable_2`` of its ``lu_table_template``, in the
template's order. Only ``input_net_transition`` and ``total_output_net_capacitance`` are read, so
either order works, and a template with a third variable fails. A table's own ``index_1`` and
``index_2`` replace the template's. A table on one axis holds one row, and a table on the
built-in ``scalar`` template holds one value that applies everywhere. Times are scaled by the
library's ``time_unit`` and capacitances by its ``capacitive_load_unit``.

The lookup follows OpenSTA. On each axis the value falls in the interval whose lower point is the
last point not above it, and that interval is clamped to the first and the last interval of the
axis. The bilinear formula then takes the fraction within the interval as it is, without
clamping, so a value off the grid is extrapolated from the end interval. An axis with one point
contributes that point alone.

An extrapolated value can lie far from the circuit and can be negative, but it is kept as OpenSTA
computes it. The stage table instead marks every lookup whose input slew or load lies below the
first index point or past the last point of that axis, and every negative stage delay, as described
under Command. A value on an index point is inside the grid. A table without an axis is never
marked on it, and a scalar table is never marked. On ``tests/cases/timing/grid/sky130_slow_input.chain``
(the sky130_aoi_slow stages at a 20 ns input slew, 13 times the last slew index of a2bb2oi_1) the
first stage's delay is -510.03 ps and the path delay -396.66 ps for a rising input, and both lookups
of that stage are marked (``idelcalc delay`` on the library that ``make merge`` builds from the
cell files of commit 3d6b886).

Arc choice
----------

A stage names its cell, input pin, output pin and a level for every other input of the cell, the
side pins. The candidates are the combinational timing groups of the output pin whose
``related_pin`` names the input and that carry the delay and slew tables of the output edge.

1. The output's ``function`` is evaluated with the input at 0 and at 1 and the side pins at their
   levels. Where the two results are equal the output does not depend on the input, and the stage
   fails. Otherwise the output follows the input (positive) or opposes it (negative), which also
   fixes the output edge.
2. A group with ``when`` applies where its expression holds at the side levels. Groups whose
   ``when`` holds replace the groups without ``when``. With none holding, the groups without
   ``when`` remain.
3. Of these, the group whose ``timing_sense`` is the sense of step 1, or ``non_unate``, is taken. A
   cell with two groups without ``when`` of opposite sense thus uses the one its function shows.
   A group without ``timing_sense`` counts as ``non_unate``.

No group left, or more than one, fails the stage with the cell, pins, edge, side levels and
Liberty lines named. A ``when`` that names a pin without a level also fails. Expressions take pin
names, ``0`` and ``1``, ``!``, ``^``, ``&`` or ``*`` and ``|`` or ``+``, binding in that order,
with parentheses. A space between two operands and the postfix ``'`` are not read and fail.

Loads and slews
---------------

The load of a stage is its lumped load plus the next stage's input pin capacitance for the edge
that arrives there, ``rise_capacitance`` or ``fall_capacitance``, or ``capacitance`` where the
pin has no such value. The last stage carries its lumped load alone.

The delay of a stage is the lookup of the chosen group's delay table at the input pin's slew for
the input edge and at the load. The slew that leaves the stage depends on the slew mode.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Mode
     - Slew carried to the next stage
   * - ``arc`` (default)
     - The chosen group's own slew table at the same input slew and load. Only the edge that
       leaves the stage is carried.
   * - ``opensta``
     - The largest slew over every arc into the output pin for that edge, as OpenSTA 3.1 computes
       it. This includes groups whose ``when`` does not hold, each at the input pin's slew for the
       input edge its sense maps to the output edge, and the groups of the side pins, each at zero
       slew, which is the slew OpenSTA gives a port without ``set_input_transition``. The slews of
       both edges are carried through the chain at once.

For the same input slew the two modes give the same delay, and the merge is never below the chosen
group's slew. They part most on a conditional or non-unate arc driven by a slow edge, where the
merge takes the slew of a group whose ``when`` does not hold. On ``sg13g2_xnor_slow`` (xnor2_1 B
to Y with A high, 2.4 ns at the input, no lumped load) the chosen group gives 89.92 ps and the
merge 333.36 ps from the group of A low, so the next inverter's delay rises from 54.44 ps to
102.19 ps and the path delay from 441.18 ps to 503.75 ps for a rising input (``idelcalc delay``
in both modes on the merged libraries of commit f54376c). The arc mode's delays are held against
ngspice as described in Chains against transistors.

The calculator reads combinational timing groups only, for the slew as for the arc, and every
timing group of both merged libraries is combinational. The stage table names the pin, edge and
Liberty line of the group that set each carried slew.

A cell that holds an ``ff``, ``latch``, ``ff_bank``, ``latch_bank`` or ``statetable`` group is
sequential. A library with such cells is read, and its combinational cells are timed as usual, but
a stage that names a sequential cell fails. The message names the cell as sequential and gives the
first such group with its names and Liberty line, for example ``sky130_fd_sc_hd__dfxtp_1 is a
sequential cell, and the calculator does not time its ff ("IQ","IQ_N") group at line 56468, only
combinational arcs`` for the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``.

Chain cases
-----------

A chain case is a plain text file, one statement a line, with ``#`` starting a comment. The files
under ``tests/cases/chains/`` are the cases the OpenSTA test runs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Meaning
   * - ``kit NAME``
     - The kit, by the ``name`` of a description in the kits folder, ``sky130`` or ``sg13g2`` in
       ``kits/``. The library's name must begin with the kit's ``library``, ``sky130_fd_sc_hd`` or
       ``sg13g2_stdcell``.
   * - ``slew TIME``
     - The transition at the chain input, for both edges.
   * - ``stage CELL INPUT OUTPUT PIN=LEVEL ... load CAP``
     - One stage in chain order. ``CELL`` is the cell name without the kit's ``cell_prefix``,
       ``sky130_fd_sc_hd__`` or ``sg13g2_``. Every input of the cell other than ``INPUT`` takes a
       level, 0 or 1. ``CAP`` is the lumped load on the stage output.

A time is a number with ``fs``, ``ps`` or ``ns`` and a capacitance a number with ``aF``, ``fF`` or
``pF``, written without a space. The kit and slew lines appear once and at least one stage line
follows. A garbled line, an unknown cell, a pin the cell lacks, a side pin without a level and a
stage without an arc each fail with the file, the line and the reason, and the command exits 1. A
stage that names a cell the library lacks with the kit's prefix, such as ``sky130_fd_sc_hd__inv_1``,
fails with the short name ``inv_1`` in the message.

Command
-------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Argument
     - Use
   * - ``LIB``
     - Merged Liberty library, such as ``build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib``.
   * - ``CHAIN``
     - Chain case.
   * - ``--verilog FILE``
     - Writes the chain's structural netlist.
   * - ``--tcl FILE``
     - Writes the OpenSTA script for the chain, which reads the netlist named by ``--verilog``.
   * - ``--kits FOLDER``
     - The kit descriptions that a chain case names its kit from, ``kits/`` of the source tree by
       default. A kit line that names none of them fails with the names the folder holds.
   * - ``--slews MODE``
     - ``arc`` (default) or ``opensta``, the slew mode above. Any other name fails.
   * - ``--parse-only``
     - Reads ``LIB`` and its tables, prints the two times and stops. ``CHAIN`` is not needed.

For each input edge the command prints one row a stage and then the path delay.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - Content
   * - stage, cell
     - Position in the chain and the full cell name.
   * - arc
     - Input pin and edge, output pin and edge.
   * - when, sense
     - The chosen group's ``when`` (``none`` for a group without one) and the sense the function
       shows.
   * - input slew, load
     - The input pin's slew for the input edge in ps and the stage load in fF.
   * - delay, arc slew
     - The chosen group's delay and slew in ps.
   * - output slew, slew from
     - The slew carried to the next stage in ps, and the pin, edge and Liberty line of the group
       that set it.
   * - marks
     - The lookups of the stage that left the grid, and ``negative`` where the stage delay is below
       zero. Empty for a stage inside the grid.

A mark names the table, then the axes that left its index, each with ``<`` for below the first
index point or ``>`` for past the last, for example ``delay:slew>,load<``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Table
     - Lookup
   * - ``delay``
     - The chosen group's delay table at the stage's input slew and load.
   * - ``slew``
     - The chosen group's slew table at the same point.
   * - ``carried``
     - In the opensta mode, the slew table of the group that set the carried slew, where that is
       another lookup than the chosen group's. A side pin's group is looked up at zero slew, which
       lies below every slew index of both kits.

After the path delay a line gives the number of lookups off the grid out of the path's lookups
(two a stage, three for a stage with a carried lookup) and the number of negative stage delays,
followed by the meaning of the marks where any is set. The marks change no figure.

OpenSTA comparison
------------------

In the netlist, stage k is instance ``uk``, the chain runs from port ``in`` through nets ``n1``,
``n2`` and so on to port ``out``, and each side pin has its own input port ``sk_PIN``. The script
reads the library and the netlist, sets the input transition on ``in``, sets the lumped load
alone on each stage's output net, since OpenSTA adds the pin capacitance itself, and puts
``set_case_analysis`` on each side port. It then runs ``report_checks -unconstrained`` from each
edge of ``in`` to ``out`` with the slew, capacitance and input pin fields at 9 digits.

The test ``Timing/AgainstOpenSta.WithinHalfPercent/CASE`` runs ``idelcalc delay --slews opensta``
with both outputs and then ``sta``, in the folder ``timing_sta/CASE`` beside the build's
``idelcalc`` (``build/cmake/timing_sta`` under ``make test``). For both input edges it compares
every stage's delay, output slew and load and the path delay of the calculator in the opensta
mode, each relative to OpenSTA's value, against 0.5 %. A path timed in the arc mode is refused by
the comparison.
A ``sta`` that is not on PATH or exits non-zero, a missing section, a line of the path it cannot
read, an OpenSTA error or warning, other pins or edges than the chain's, and a figure that is not a
number all fail the test. ``TimingChainCases.CoverBothKits`` checks that the cases use every
output of every cell of both merged libraries, conditional arcs in more than one state, positive
and negative arcs of one input, loads from near zero to past a table's last load index and input
slews within and off both ends of a table. It also checks that every output with conditional or
non-unate arcs (an input with more than one ``when`` state or both senses) starts a case at an
input slew in the last interval of the chosen group's slew index, followed by an inverter, with at
least four such cases a kit, and that every case ends in a receiver stage, an inv_1 with a lumped
load of its own.

The comparison needs the opensta mode. In a run of that test on 2026-12-19 with the calculator
changed to carry the chosen group's own slew, 9 of the 13 chain cases of the time missed the bound,
by up to 60 % on a stage slew (sg13g2_xnor, stage 3) and 6.6 % on a path delay (sg13g2_aoi).

In a run of ``unit_tests --gtest_filter='Timing/*'`` on the merged libraries of commit f54376c,
all 22 cases passed in the opensta mode. The largest stage difference was 0.0044 % (sky130_aoi,
stage 6 delay, falling input), and no path delay differed by more than 0.000013 % (sky130_carry,
falling input).

Benchmark
---------

``make bench-liberty`` reads the kit's
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`` five times
with ``idelcalc delay --parse-only`` and five times with ``sta/read_liberty.tcl``, in turn, and
prints each time and the medians. Both times are taken inside the process. The calculator's time
covers the parse and the delay and slew tables, pins and functions of the 428 cells, while
``read_liberty`` builds OpenSTA's library model, which also holds the power and timing check data
the calculator skips, so the two are not the same work.

.. list-table::
   :header-rows: 1

   * - Tool
     - Median of five
   * - idelcalc, parse and tables
     - 360.6 ms
   * - OpenSTA ``read_liberty``
     - 820.5 ms

The figures are from ``taskset -c 0-5 make bench-liberty JOBS=3`` of 2026-12-20, run while other
characterisation and test runs shared the machine's cores. The variable ``BENCH_LIBERTY`` names
another file, and the target fails when neither it nor ``PDK_ROOT`` is set.
