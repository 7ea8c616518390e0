Library model
=============

Every Liberty file that idelcalc reads goes through one reader and one library model: the kit's
files of a corner, the cell files that ``idelcalc merge`` joins, and the merged libraries of the
calculator and of ``idelcalc chains``. The flex and bison parser in ``src/liberty/`` turns the text
into a tree of groups and attributes. The model (``liberty::Library``) is built from that tree
once, and it keeps the tree beside its own values, so that the kit header and the merged cells can
be written back as they were read. The code is in ``src/liberty/`` and the unit parser in
``src/units/``.

Reading
-------

A file whose first two bytes are the gzip magic number is inflated with zlib before it is parsed,
whatever its name. Every member of a multi-member file is read, and a file that ends inside a member
or fails its check fails with its name. Line numbers in errors are those of the inflated text.

The header is read into the model once:

.. list-table::
   :header-rows: 1

   * - Value
     - Attributes
     - Held as
   * - Units
     - ``time_unit``, ``capacitive_load_unit``
     - seconds and farads per library unit; both are required
   * - Thresholds
     - ``input_threshold_pct_*``, ``output_threshold_pct_*``, ``slew_lower_threshold_pct_*``,
       ``slew_upper_threshold_pct_*``, ``slew_derate_from_library``
     - percent and the derate; a library without all nine has no thresholds
   * - Operating conditions
     - the ``operating_conditions`` group that ``default_operating_conditions`` names, else the
       last one
     - voltage, temperature and process, each where the group gives it

The thresholds are required only where they are used: a kit corner, and a library that
``idelcalc chains`` simulates. Asking for them fails with the first attribute the header lacks, or
with the slew thresholds or derate out of order, at the line of the library group.

Below the header the model holds every cell with its pins, their capacitances in farads, their
functions, and every timing group with its related pins, sense, type, ``when`` and one table per
quantity. A table takes its axes from its ``lu_table_template`` and its own ``index_1`` and
``index_2`` in place of the template's, and is scaled to seconds and farads on reading. A timing
group that holds one quantity twice fails at the second table.

Quantities
----------

A quantity names one table of a timing group by its output edge. The sigma and mean shift
quantities are read and written like the others and are used from release 2 on. An ``ocv_sigma``
table may carry ``sigma_type : early_and_late``, which is also Liberty's default, and any other
``sigma_type`` (``early`` or ``late`` alone) fails at its line, because the project writes one table
for both.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Liberty group
     - Output edge
     - Contents
   * - ``cell_rise``
     - ``cell_rise``
     - rise
     - delay
   * - ``cell_fall``
     - ``cell_fall``
     - fall
     - delay
   * - ``rise_transition``
     - ``rise_transition``
     - rise
     - slew
   * - ``fall_transition``
     - ``fall_transition``
     - fall
     - slew
   * - ``ocv_sigma_cell_rise``
     - ``ocv_sigma_cell_rise``
     - rise
     - sigma of the delay
   * - ``ocv_sigma_cell_fall``
     - ``ocv_sigma_cell_fall``
     - fall
     - sigma of the delay
   * - ``ocv_sigma_rise_transition``
     - ``ocv_sigma_rise_transition``
     - rise
     - sigma of the slew
   * - ``ocv_sigma_fall_transition``
     - ``ocv_sigma_fall_transition``
     - fall
     - sigma of the slew
   * - ``ocv_mean_shift_cell_rise``
     - ``ocv_mean_shift_cell_rise``
     - rise
     - mean shift of the delay
   * - ``ocv_mean_shift_cell_fall``
     - ``ocv_mean_shift_cell_fall``
     - fall
     - mean shift of the delay

Tables and lookup
-----------------

A table has no axis (a scalar), one or two axes, each of input slew or load, and its values row by
row with the last axis fastest. One lookup serves the refinement decisions, the calculator and the
chain cases. On each axis a value falls in the interval whose lower point is the last point not
above it, clamped to the first and the last interval, and the fraction within that interval is not
clamped, so a value off the grid is extrapolated from the end interval. This is the interval choice
and extrapolation of OpenSTA 3.1's ``Table2::findValue``. The arithmetic is in double precision
with the terms summed in the order low-low, low-high, high-low, high-high, where OpenSTA holds
Liberty values as single precision and sums in another order, so the two agree to rounding and not
bit for bit.

Characterisation stores its samples by cell, arc (related pin and output pin), side state (its
``when``) and quantity, each a value at every simulated point of slew and load. The refinement looks
a quantity up on the grid as a table and compares it with the samples at the candidate points. The
writer writes each quantity that a side state holds by its Liberty group name, with that table's
own index, rise before fall, and for each edge the delay, the slew, their sigmas and then the mean
shift of the delay. Every ``ocv_sigma`` table is written with ``sigma_type : early_and_late``. A default group
takes every quantity of a point from the side state whose delay is largest there.

Kit corners
-----------

A corner names its Liberty files as ``liberty = "FILE"`` or ``liberty = ["FILE", ...]``, each
gzipped or not. The header values of the corner are those of the first file, and every other file
must give the same thresholds, derate, voltage, temperature and process, or the kit fails at that
file. A cell's index grid comes from the one file that holds the cell, and a cell in two files of a
corner fails with both names.

Units
-----

One parser reads every time, capacitance and voltage: the Liberty units of a header, a kit's supply
levels and the times of its method, the slew and loads of a chain case and the capacitor values of
a netlist. A value is a
decimal number, then an optional scale, then the quantity's own letter (``s``, ``F`` or ``V``), in
any case: ``1ns``, ``1.0pf``, ``40ps``, ``5fF``, ``0.1f``, ``1.8``, ``900mV``.

.. list-table::
   :header-rows: 1

   * - Scale
     - Factor
   * - ``t``, ``g``, ``meg``, ``k``
     - 1e12, 1e9, 1e6, 1e3
   * - ``m``, ``u``, ``n``, ``p``, ``f``, ``a``
     - 1e-3, 1e-6, 1e-9, 1e-12, 1e-15, 1e-18
   * - ``mil``
     - 25.4e-6, in a bare SPICE number only

A letter that can be a scale is read as one, so ``1f`` is a femtofarad. Liberty units, the times of
a kit's method and chain cases require the quantity's letter, so there ``1f`` fails rather than
reading as one farad, and a bare ``2`` fails too. A netlist and a kit supply level take the letter
as optional, as SPICE does.
A value that does not parse fails with its file and line, for example
``case.chain:3: '1.2qq' is not a capacitance, such as 5fF``.
