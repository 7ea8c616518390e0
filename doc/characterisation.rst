Characterisation
================

Kits and corners
----------------

A kit description in ``kits/`` names the kit netlist, the LEF, the supply pins with their level and
``pg_type``, the device kinds and, per corner, the kit's Liberty file and the model lines. The
corner's voltage, temperature, thresholds, slew derate and units are read from the header of that
Liberty file and written back unchanged.

The description is read strictly. An unknown key, a supply level that is neither ``vdd`` nor a
number, a ``pg_type`` that Liberty does not define, a second corner of one name, an empty cell list
or a supply list without exactly one ``primary_power`` and one ``primary_ground`` stops the run with
the file and, where toml++ reports one, the line.

.. list-table::
   :header-rows: 1

   * - Kit
     - Library
     - Corner
     - Models
     - Supplies
   * - sky130
     - sky130_fd_sc_hd
     - tt_025C_1v80
     - ``libs.tech/combined/sky130.lib.spice``, section ``tt``
     - VPWR, VGND, VPB, VNB
   * - sg13g2
     - sg13g2_stdcell
     - typ_1p20V_25C
     - ``cornerMOSlv.lib``, section ``mos_tt``, with the kit's four osdi binaries
     - VDD, VSS

A ``.lib FILE SECTION`` model line is written into each deck as the lines of that section, with
absolute paths. ngspice reads every section of a file named by ``.lib``, so the sky130 model load
falls from 4.4 s to 0.27 s a process this way. The sg13g2 processes run with ``PDK=ihp-sg13g2``
and their decks load the osdi binaries with ``pre_osdi``; no ``.spiceinit`` is placed in a run
folder, and ``HOME`` is the run folder, so no user ``.spiceinit`` is read either.

Function and arcs
-----------------

A pin is an input when it reaches only gates and an output when it reaches a drain or source. The
truth-table deck solves the DC operating point for every input vector and reads each output against
half the supply. The function written to Liberty is the minimal sum of products of that column.
For each input and output, every assignment of the other inputs under which the output follows
the input is a positive side state, and one under which it opposes the input a negative one.

Decks
-----

The templates in ``decks/`` are plain ngspice text with named fields in double braces.
``cell.sp`` holds the circuit and its ``.control`` block, and ``arc_point.sp``,
``pincap_point.sp`` and ``truth_point.sp`` one point each. One arc deck covers one cell, arc, side
state and output edge and sweeps its points in one process.

The input is a straight ramp from rail to rail that starts at 20 ps; its time between the slew
thresholds equals the table slew times the slew derate. Side inputs are held at their rail. Delay
is measured from the input to the output threshold crossing, and slew between the output slew
thresholds divided by the derate. ``meas`` interpolates each crossing linearly between accepted
time points (``.option interp`` is not set). The maximum step is 5 ps or a tenth of the full
rail-to-rail input ramp, whichever is smaller. Where the output slew measured on that run is under
twenty steps, the point is simulated again in the same process with a step of a twentieth of that
slew, but never below a fiftieth of the first step, and only the finer run's measures are kept.
Without it the fastest edges were off a ten times finer step by up to 1.5 ps (inv_8 rise slew at
53.13 ps and 0.5 fF: 15.05 ps against 13.57 ps). The ``TimeStep`` tests hold every sample cell to
0.5 % or 0.2 ps against a ten times finer step at the middle of its grid, at the third slew from the
end with the third load, at the three smallest slews with the smallest load, and at the smallest
slew with the largest load. Each analysis saves only the input and output, and ``destroy all`` follows its
measures. Every deck sets ``num_threads=1``, because ngspice otherwise evaluates BSIM4 devices with
two threads that spin against the other runs of the pool.

The stop time is 20 ps plus the ramp plus a settling time of 1 ns, twice the ramp and 8 ns times the
load divided by the kit's last load index. A measure that fails on a completed analysis is rerun in
a new deck with four times the settling time, at most three times; after that the cell is left out
and its file ``CELL.failed`` names the measure. A run that exits non-zero, or prints an error
before its first analysis, stops the characterisation with ngspice's lines and exit status 2.

Tables and refinement
---------------------

The first grid of each arc is the kit's index of the same cell, input and output. After the grid,
the midpoints of every interval on both axes are simulated. A midpoint joins the index when
bilinear interpolation of the current grid misses it, in any delay or slew table of any side state
and edge of the arc, by more than 2.5 % or 1 ps, whichever is larger. The delay tables of the
default groups are judged as well, because where another side state becomes the slowest the delay
bends although every state's own table is smooth. Their slew tables are not judged: there the slew
jumps to the other state's slew, and no added index value removes a jump. A miss at the crossing
of a slew and a load midpoint adds both. The next round simulates the midpoints on both sides of each added value, and the step
repeats at most twice. Every side state and both edges of an input and output share one grid.

For each side state, a timing group is written with ``when`` and ``sdf_cond``. For each input,
output and sense, one group without ``when`` carries at every point the delay and slew of the side
state whose delay is largest there. A state with no other inputs (inv_8, buf_8) gets only this group.

Pin capacitance
---------------

Each input's capacitance is the charge drawn from its source over a full-swing ramp at the middle
slew of the kit's index, with the output loaded at the middle load, divided by the swing. The run
must end with the output within 10 % of the supply of its final rail. The largest value over the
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
is the SHA-256 of the whole text, and an entry holds the run's output, written to a temporary name
and renamed into place. A pool of ``-j`` workers runs the decks, each in its own folder under
``build/run/``, and prints decks done and left with the cache hits.

Extraction
----------

``extract/extract.sh CELL FILE`` runs Magic with the kit's ``sky130A.magicrc`` on the cell's mag
view, extracts coupling and ground capacitance without resistance, and writes a flat subckt in the
kit netlist's port order. ``extract/check_sizes.py`` then compares every transistor's model, W and L
with the kit netlist. The extracted library is characterised from these netlists
(``--netlist build/extract/{cell}.spice``), and ``signoff/sky130_hd_extracted.toml`` names the same
files as its ``netlist``.
