Characterisation
================

Kits and corners
----------------

A kit description in ``kits/`` names the kit, the prefix of its library names and of its cell
names, the kit netlist, the LEF, the supply pins with their level and ``pg_type``, the device kinds,
the figures of the simulation method (see Method) and, per corner, the kit's Liberty files and the
model lines. Each device kind gives its model, its channel, the instance inside the model that
carries ``delvto``, the sign that ``delvto`` needs for a threshold shift and the measured ratio of the
DC shift under ``delvto`` to the shift (see Threshold sensitivity checks, Threshold shift and Shift
check). These descriptions are the only place where a kit is named,
and the calculator and ``idelcalc chains`` find a chain case's kit among them. The
corner's voltage, temperature, thresholds, slew derate and units are read from the header of its
first Liberty file and written back with their numbers in the written form (see Tables and
refinement). The Library model page describes how the files are read and combined. A
``--corner`` that the description lacks fails with the list of its corners.

The description is read strictly. An unknown key, a supply level that is neither ``vdd`` nor a
voltage, a ``pg_type`` that Liberty does not define, a missing ``delvto_sign`` or one other than +1
or −1, a ``delvto_dc_ratio`` that is not a finite number above zero, a second corner of one name,
an empty cell list, a cell of the list that does not begin with ``cell_prefix``, or a supply list
without exactly one ``primary_power`` and one ``primary_ground`` stops the run with the file and,
where toml++ reports one, the line.

.. list-table::
   :header-rows: 1

   * - Kit
     - Library
     - Cell prefix
     - Corner
     - Models
     - Supplies
   * - sky130
     - sky130_fd_sc_hd
     - ``sky130_fd_sc_hd__``
     - tt_025C_1v80
     - ``libs.tech/combined/sky130.lib.spice``, section ``tt``
     - VPWR, VGND, VPB, VNB
   * - sg13g2
     - sg13g2_stdcell
     - ``sg13g2_``
     - typ_1p20V_25C
     - ``cornerMOSlv.lib``, section ``mos_tt``, with the kit's four osdi binaries
     - VDD, VSS

A ``.lib FILE SECTION`` model line is written into each deck as the lines of that section, with
absolute paths. ngspice reads every section of a file named by ``.lib``, so the sky130 model load
falls from 4.4 s to 0.27 s a process this way. The sg13g2 processes run with ``PDK=ihp-sg13g2``
and their decks load the osdi binaries with ``pre_osdi``; no ``.spiceinit`` is placed in a run
folder, and ``HOME`` is the run folder, so no user ``.spiceinit`` is read either.

Method
------

The figures of the method that are tuned per process are given in the ``[method]`` section of the
kit description, and the code holds no default for any of them. A time is written with its unit and
read by the one unit parser (Library model, section Units), so ``"50ps"`` and ``"0.05ns"`` give the
same step. A count is a whole number and every other figure a plain number. A missing key fails
with the file and the key's name, and a garbled value, a time without its unit or a value out of
its range fails with the file and the line. Both kits give the values below. The sections that
follow name the figures by their keys.

.. list-table::
   :header-rows: 1
   :widths: 22 9 17 52

   * - Key
     - Value
     - Range
     - Use
   * - ``ramp_start``
     - 20ps
     - above 0
     - Start of every input ramp, in arc, capacitance and chain decks.
   * - ``ramp_segments``
     - 10
     - 1 or more
     - Straight segments of the input ramp of an arc point.
   * - ``longest_step``
     - 50ps
     - above 0
     - Longest step of the first run of an arc point.
   * - ``edge_step``
     - 5ps
     - above 0
     - Longest step of a capacitance point and of a chain edge.
   * - ``ramp_steps``
     - 10
     - 1 or more
     - The ramp over this number replaces ``edge_step`` where it is shorter.
   * - ``sharp_edge_steps``
     - 20
     - 1 or more
     - An output edge of fewer first-run steps than this is simulated again at a step of its slew
       over this number.
   * - ``least_step_divisor``
     - 50
     - 1 or more
     - That finer step is never below the step of ``edge_step`` and ``ramp_steps`` over this number.
   * - ``settle``
     - 1ns
     - above 0
     - Settling time after the ramp.
   * - ``settle_ramps``
     - 2
     - above 0
     - Ramps added to the settling time.
   * - ``settle_at_last_load``
     - 8ns
     - above 0
     - Added to the settling time for each stage, in proportion to its load over the kit's last load
       index of its arc.
   * - ``reruns``
     - 3
     - 0 or more
     - Reruns of a deck whose measure is missing.
   * - ``rerun_stop_factor``
     - 4
     - above 1
     - Settling time of a rerun over that of the run before.
   * - ``refinement_rounds``
     - 3
     - 0 or more
     - Rounds of candidates after the kit's grid.
   * - ``miss_percent``
     - 2.5
     - above 0
     - A lookup misses a simulated value by more than this percentage of it ...
   * - ``miss_floor``
     - 1ps
     - above 0
     - ... or by more than this time, whichever is larger.
   * - ``logic_margin``
     - 0.1
     - above 0, below 0.5
     - A DC output level within this fraction of the supply from a rail is that rail's logic level.
   * - ``capacitance_margin``
     - 0.1
     - above 0, below 0.5
     - The output of a capacitance run must end within this fraction of the supply from its rail.
   * - ``final_level_at``
     - 0.995
     - above 0, at most 1
     - Share of the stop time at which that output level is read.
   * - ``operating_point``
     - ``newton`` (sky130), ``gmin`` (sg13g2)
     - ``newton`` or ``gmin``
     - How ngspice solves the operating point before each transient of a cell deck. ``newton`` keeps
       ngspice's own order, ``gmin`` adds ``noopiter`` to the deck's options, so that gmin stepping
       starts at once. The PSP model of sg13g2, loaded through osdi, leaves a node between two off
       devices almost without conductance, and Newton started from the last transient's state fails
       there at nearly every point. After some threshold shifts it first reports a singular matrix
       (sg13g2 mux2_1, A1 to X when ``A0&S``), which fails the point. Over the 1,000 points of that
       deck both routes gave the same measures to ngspice's seven printed digits.

Function and arcs
-----------------

A pin is an input when it reaches only gates and an output when it reaches a drain or source. The
truth-table deck solves the DC operating point for every input vector. Each output must settle
within ``logic_margin`` of the supply from a rail, or the cell fails with its vector and the
measured level.
The function written to Liberty is the minimal sum of products of that column.
For each input and output, every assignment of the other inputs under which the output follows
the input is a positive side state, and one under which it opposes the input a negative one.

Decks
-----

The templates in ``decks/`` are plain ngspice text with named fields in double braces.
``cell.sp`` holds the circuit and its ``.control`` block, and ``arc_point.sp``,
``pincap_point.sp`` and ``truth_point.sp`` one point each. The sensitivity and Monte Carlo decks
take ``arc_run.sp``, whose runs halt once their edge is measured, for their points instead (Threshold sensitivity
checks, section Threshold shift). One arc deck covers one cell, arc, side
state and output edge and sweeps its points in one process.

The input is a straight ramp from rail to rail that starts at ``ramp_start``. Its time between the
slew thresholds equals the table slew times the slew derate. Side inputs are held at their rail. Delay
is measured from the input to the output threshold crossing, and slew between the output slew
thresholds divided by the derate. ``meas`` interpolates each crossing linearly between accepted
time points (``.option interp`` is not set).

The ramp is written as ``ramp_segments`` equal straight segments. ngspice takes each corner of a PWL
source as a breakpoint, so it places a time point at each corner of the ramp and shortens its steps
after each, whatever the maximum step. The first run of a point steps at most ``longest_step``.
Where the output slew measured on that run is under ``sharp_edge_steps`` such steps (1 ns with the
kits' figures), the point is simulated again in the same process with a step of the slew over
``sharp_edge_steps``. That step is never below ``edge_step`` or the ramp over ``ramp_steps``,
whichever is smaller, divided by ``least_step_divisor``, and only the finer run's measures are
kept. The finer run stops one slew after the output crosses its last slew threshold or the input
ramp ends, whichever is later, because nothing later is measured. The ``TimeStep`` tests hold every
sample cell to 0.5 % or 0.2 ps against a run with every step ten times finer (with the kits'
figures, a hundred ramp segments, a first step of 5 ps and reruns at a two-hundredth of the slew),
at the middle of its grid, at the third slew from the end with the third load, at the largest slew
with the middle load, at the three smallest slews with the smallest load, and at the smallest slew
with the largest load.
Each analysis saves only the input and output, and ``destroy all`` follows its
measures. Every deck sets ``num_threads=1``, because ngspice otherwise evaluates BSIM4 devices with
two threads that spin against the other runs of the pool.

The stop time is ``ramp_start`` plus the ramp plus a settling time. The settling time is
``settle``, ``settle_ramps`` times the ramp and ``settle_at_last_load`` times the load divided by
the kit's last load index. A measure that fails on a completed analysis is rerun in a new deck with
``rerun_stop_factor`` times the settling time of the run before, at most ``reruns`` times. After
that the cell fails and its file ``CELL.failed`` names the measure. A failed transient fails the cell at once, and
``CELL.failed`` names the point and carries ngspice's own fault lines, or says that ngspice printed
nothing for the point. A failed cell keeps the ``CELL.lib`` and ``CELL.json`` of an earlier run in
the output folder. The command then exits 1, and its last lines give each failed cell with its
reason and end with the list of failed cells. A run that exits non-zero, or prints an error before
its first analysis, stops the characterisation with ngspice's lines and exit status 2.

Tables and refinement
---------------------

The first grid of each arc is the kit's index of the same cell, input and output. After the grid,
the midpoints of every interval on both axes are simulated. A midpoint joins the index when
the lookup of the current grid (the one lookup of the Library model page) misses it, in any delay
or slew table of any side state
and edge of the arc, by more than ``miss_percent`` of the simulated value or ``miss_floor``,
whichever is larger. The delay tables of the
default groups are judged as well, because where another side state becomes the slowest the delay
bends although every state's own table is smooth. Their slew tables are not judged: there the slew
jumps to the other state's slew, and no added index value removes a jump. A miss at the crossing
of a slew and a load midpoint adds both. The next round simulates the midpoints on both sides of each added value, and there are at most
``refinement_rounds`` rounds of candidates. Every side state and both edges of an input and output share one grid.

For each side state, a timing group is written with ``when`` and ``sdf_cond``. For each input,
output and sense, one group without ``when`` carries at every point the delay and slew of the side
state whose delay is largest there. A state with no other inputs (inv_8, buf_8) gets only this group.

Each table carries its own ``index_1`` and ``index_2``, the refined grid of its arc: the kit's index
with the values that refinement added. Its ``lu_table_template`` holds the same index, because
ABC's Liberty reader (Yosys ``abc -liberty``) aborts on a table whose index differs in size from
its template's. A template is named after the grid's size and a hash of its index text
(``delay_template_25x9_79b78669``), so that cell files written apart give one grid one name. ``idelcalc merge`` fails where two files give
one template name different grids. Every number of a written file, from the header to the table
values, is written with seven significant digits, the precision of ngspice's measures, and reads
back as a number that is written the same way.

Every written Liberty file begins with a library-level ``comment`` that names the command and the
arguments that shape the file, for example ``Generated by idelcalc characterise --kit
kits/sky130.toml --corner tt_025C_1v80``. The cell list, folders, cache and job count are left out,
and paths are written relative to the working folder, so the same command writes the same bytes.
``idelcalc merge`` compares the cell files' headers without their comments and writes its own,
which names the merged files.

Pin capacitance
---------------

Each input's capacitance is the charge drawn from its source over a full-swing ramp at the middle
slew of the kit's index, with the output loaded at the middle load, divided by the swing. The output
must end within ``capacitance_margin`` of the supply from its final rail, read at
``final_level_at`` of the stop time, or the run is repeated as a failed measure is. The largest value over the
pin's side states is written as ``rise_capacitance`` and ``fall_capacitance`` and their mean as
``capacitance``. A side state whose value is zero or negative leaves the cell out, and its
``CELL.failed`` names the pin, the edge and the value.

Because the device models conserve charge, the charge drawn over the ramp depends only on the two
end states, Miller charge included. The ``PinCapacitance`` tests compare it with the small-signal
capacitance at the pin (AC at 1 kHz) integrated over a DC sweep of the input from rail to rail in
5 mV steps, and allow 2 %. The small-signal value at either rail alone leaves out the charge of the
switching region and is 7 to 31 % lower.

.. list-table::
   :header-rows: 1

   * - Pin
     - Ramp, rise
     - Ramp, fall
     - Small-signal integral
     - Small-signal at 0 V and at the supply
   * - sky130_fd_sc_hd__inv_1 A
     - 2.0542 fF
     - 2.0560 fF
     - 2.0564 fF
     - 1.918 fF, 1.595 fF
   * - sg13g2_inv_1 A
     - 3.7486 fF
     - 3.7493 fF
     - 3.7490 fF
     - 2.755 fF, 2.589 fF

The figures are from a run of ``unit_tests --gtest_filter='PinCapacitance.S*SmallSignal*'``, which
prints them.

Cache and runs
--------------

The deck text begins with the ngspice version and the SHA-256 digests of every model file reached
through ``.lib`` and ``.include``, of every osdi binary and of ngspice's ``spinit``. The cache key
is the SHA-256 of the whole text. The entry ``CACHE/KK/KEY.out``, where KK is the first two
characters of the key, holds the run's output, ending with a line end, and then the trailer line
``@cache sha256=DIGEST``. DIGEST is the SHA-256 of every byte before the trailer. An entry is
written to a temporary name and renamed into place, and its trailer is checked on every read.

An entry that is empty, has no trailer as its last line or whose digest does not match its content
is damaged. It is reported on one line with its key, its path and the fault, moved to
``CACHE/damaged/KEY.out.N`` with the lowest N not yet taken, and its deck is simulated again. A
cut at any point is found this way before the output reaches the measure reader. Entries written
without a trailer, before the trailer was introduced, are damaged too.

A pool of ``-j`` workers runs the decks. Each
process runs its decks in folders of its own, ``RUN/PID/workerN`` under the ``--run`` folder
(``build/run`` by default), and removes ``RUN/PID`` when a batch of decks is done. After a run that
fails, the folder stays and the message names it. A deck whose analysis failed is kept as
``RUN/failed/LABEL.sp``.

Several processes can share one run folder and one cache. Because the rename is atomic, a reader
sees either a whole entry or none. Two processes that need the same deck at the same time can both
simulate it, and the later rename replaces the entry with one of the same deck.

Every ngspice process is started in a process group of its own, with its input from ``/dev/null``.
On SIGTERM or SIGINT no further deck is started and every running group gets SIGTERM. A group
still alive after 200 polls 10 ms apart gets SIGKILL. The command then prints how many runs were
ended and ends itself by the same signal, so a shell reports 128 plus the signal number (143 for
SIGTERM). No cell file is written and the ended runs leave no entry, while every whole entry
stays. A signal that arrives while no deck is running ends the command at once.

Command and progress
--------------------

``idelcalc characterise`` creates the output folder and writes a trial file in it before the first
deck, so that a folder that cannot take the cell files fails the command at once. ``-j`` defaults to
the number of cores that the process may run on (its CPU affinity, as ``nproc`` counts it without
the OpenMP variables), which is also the Makefile's ``JOBS``, and a count below 1 is refused. A
cell's Liberty file and summary are each written to a temporary name and renamed into place once
both are complete, and ``CELL.failed`` is removed after a good run.

Each finished deck prints one line on standard error, for example::

  sky130_fd_sc_hd__inv_1 round 3: decks 1 done, 1 left; transients 394 done, 394 left; about 8 s left in the stage

The stages are the truth tables, the refinement rounds (``round 1`` is the kit's grid), the pin
capacitances and any rerun of a stage with a longer stop time. The counts are those of the named
cell in the stage, and a deck's transients are its sweep points, known before it runs. The time
left is the seconds per transient of every deck simulated so far in the command, times the
transients left in the stage over all cells, divided by ``-j``. It is not given before the first
deck has been simulated, and a deck taken from the cache is marked ``cache hit``. ``--quiet`` drops
these lines.

Extraction
----------

``extract/extract.sh CELL FILE`` runs Magic with the kit's ``sky130A.magicrc`` on the cell's mag
view, extracts coupling and ground capacitance without resistance, and writes a flat subckt in the
kit netlist's port order. ``extract/check_sizes.py`` then compares every transistor's model, W and L
with the kit netlist. The extracted library is characterised from these netlists
(``--netlist build/extract/{cell}.spice``), and ``signoff/sky130_hd_extracted.toml`` names the same
files as its ``netlist``.
