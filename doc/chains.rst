Chains against transistors
==========================

``idelcalc chains LIB... CHAIN...`` writes one transistor-level deck per chain case from
``decks/chain.sp``, ``chain_edge.sp`` and ``chain_stage.sp``, runs it through the same runner and
cache as the characterisation, and compares the calculator's path delay and last output slew with
ngspice's for both input edges. The deck holds the kit subckts as characterised, the model lines
with their digests, one instance a stage, each stage's lumped load as a capacitor, the side pins
at their rails and an ideal ramp at the chain input whose time between the library's slew
thresholds is the case's slew times the slew derate. The next stage's transistors are the only pin
load.

A case's kit is the description in the ``--kits`` folder (``kits/`` of the source tree by default)
whose ``name`` the kit line gives, and a kit line that names none fails with the kits that the
folder holds. The case runs on the library among the arguments whose name begins with the kit's
``library``, at the kit corner of that library, and its cells are its stage cells after the kit's
``cell_prefix``. The deck takes the figures of that kit's ``[method]`` (Characterisation, section
Method). The input ramp starts at ``ramp_start``, and the first run steps at most ``edge_step`` or
the ramp over ``ramp_steps``, whichever is smaller. Where the sharpest stage output is under
``sharp_edge_steps`` such steps, the edge is simulated again at a step of that slew over
``sharp_edge_steps``, never below the first step over ``least_step_divisor``. The stop time is that
of an arc deck with a settling term for each stage at its own load against its arc's last load
index, and a case whose measure is missing is rerun as an arc deck is.

Bound
-----

The calculator times every case in both slew modes of the delay calculator (Delay calculator,
section Loads and slews). A case and edge passes when the path delay of the arc mode, the default,
differs from ngspice's by at most 10 % of the ngspice path delay. ``--slews opensta`` holds the
opensta mode to the bound instead. The other mode is timed on the same case and edge and reported
beside it, so the pessimism of OpenSTA's slew merge stays in view, but it decides nothing. A failed
run or measure fails the case.

Slews are reported and not bounded. The report gives the output slew of the last stage in both
modes, each error relative to ngspice's slew. Every case ends in a receiver stage, an inv_1 with a
lumped load of its own, so an error in the slew that reaches it changes the receiver's delay and
shows in the bounded path delay.

``make chains-ci`` runs ``sky130_gates``, ``sg13g2_buffers`` and ``sg13g2_gates``, which together
use every cell of CI's sample, and fails CI on a miss. ``make chains`` runs every case under
``tests/cases/chains/`` and the three ngspice cases of the unit tests, and writes
``reports/chains.md``. It exits 1 on any miss.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Report section
     - Content
   * - Path delay
     - For every case and edge, ngspice's path delay, both modes' path delays and errors,
       OpenSTA's ``report_checks`` arrival on the same library and chain, and the verdict.
   * - Output slew
     - The last stage's slew from ngspice, both modes and OpenSTA, with the errors.
   * - Failures
     - Each miss with its reason and the kept deck, and each OpenSTA run that failed.
   * - Stages past the bound
     - Stage by stage, for every case edge where either mode misses 10 %: both modes' delays
       and carried slews beside ngspice's, and the Liberty group that set the opensta mode's slew.

Conditional cases
-----------------

Each output with conditional or non-unate arcs starts at least one case at an input slew in the
last interval of the chosen group's slew index, followed by a small inverter and the receiver. In
that class the opensta mode looks up the group that does not hold at the slow input edge, and the
inverter after it is timed from that slew.

.. list-table::
   :header-rows: 1
   :widths: 28 44 14 14

   * - Case
     - First stage
     - Input slew
     - Last interval
   * - ``sg13g2_xnor_slow``
     - xnor2_1 B to Y, A high, no lumped load
     - 2.4 ns
     - 2.35185 to 2.5074 ns
   * - ``sg13g2_xnor_a_slow``
     - xnor2_1 A to Y, B high, 10 fF
     - 2.3 ns
     - 2.1963 to 2.5074 ns
   * - ``sg13g2_mux_slow``
     - mux2_1 S to X, A0 high and A1 low
     - 2.45 ns
     - 2.1963 to 2.5074 ns
   * - ``sg13g2_aoi_slow``
     - a21oi_1 B1 to Y, A1 and A2 low, 2 fF
     - 2.4 ns
     - 2.35185 to 2.5074 ns
   * - ``sky130_mux_slow``
     - mux2i_2 S to Y, A0 high and A1 low
     - 1.4 ns
     - 1.075371 to 1.5 ns
   * - ``sky130_mux_data_slow``
     - mux2i_2 A0 to Y, A1 and S low
     - 1.35 ns
     - 1.287686 to 1.5 ns
   * - ``sky130_aoi_slow``
     - a2bb2oi_1 A2_N to Y, the other inputs low
     - 1.2 ns
     - 1.075371 to 1.5 ns
   * - ``sky130_sum_slow``
     - fa_1 CIN to SUM, A high and B low
     - 1.3 ns
     - 1.075371 to 1.5 ns
   * - ``sky130_carry_slow``
     - fa_1 CIN to COUT, A high and B low, 1 fF
     - 1.45 ns
     - 1.075371 to 1.5 ns

``TimingChainCases.CoverBothKits`` finds the outputs of this class in the merged libraries (an
input with more than one ``when`` state or with both senses) and fails when one of them has no
such case, when a kit has fewer than four, or when a case does not end in the receiver.

Results
-------

In the chain run written to ``reports/chains.md`` (the merged libraries of commit f54376c, at the
50 ps step), 49 of the 50 case edges pass in the arc mode. The largest arc mode error among the passing edges is +6.04 % (``sg13g2_aoi_slow``,
rising input). The opensta mode misses 10 % on six case edges, all with a slow edge into a
conditional arc: ``sg13g2_xnor_slow`` by +16.85 % and +15.32 %, ``sg13g2_xnor_a_slow`` by
+15.47 % and +12.55 %, ``sky130_mux_slow`` by +11.55 % with a rising input and
``sky130_mux_data_slow`` by +22.99 % with a rising input. In ``sg13g2_xnor_slow`` with a rising
input, ngspice gives the xnor2_1 output a slew of 95.17 ps, the arc mode 89.92 ps and the opensta
mode 333.36 ps, and the inverter after it takes 50.19 ps, 54.44 ps and 102.19 ps.

``sky130_mux_data_slow`` with a rising input is a listed miss. Its arc mode path delay is
204.51 ps against 179.03 ps in ngspice (+14.23 %). Both stages that differ show a limit of a
single pin capacitance and a single slew, not of the slew mode.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 38

   * - Stage
     - ngspice (ps)
     - Calculator (ps)
     - Second simulation
   * - 1, mux2i_2 A0 rise to Y fall
     - 66.63
     - 73.05
     - 73.34 ps with the inv_1 replaced by its ``fall_capacitance`` of 2.056 fF
   * - 2, inv_1 A fall to Y rise
     - 80.49
     - 97.33
     - 95.82 ps from an ideal ramp of the same 151.64 ps slew

The pin capacitance is the charge over the full swing, which overstates the load the inv_1 gate
presents up to the 50 % crossing. The mux2i_2 output is not a ramp: from 20 % to 50 % it takes
96.8 ps and from 50 % to 80 % 54.8 ps, where a ramp of the same slew takes 75.8 ps each, so the
inverter switches earlier than its table expects. The second simulations are ngspice runs of
copies of the kept deck with those changes. The slew errors are largest on the receivers of the
slow cases, up to -25.88 % (``sg13g2_mux_slow``, 12.15 ps against 16.39 ps).

A pin capacitance taken as the charge up to the delay threshold over the swing up to it was tried
on scratch copies of the merged libraries, with the new values computed by ngspice decks of the
pin capacitance kind for the 33 pins that load a chain stage. It brings this case to +8.10 % and
keeps every other edge within 10 %, but only by compensation: stage 1 becomes right (66.02 ps)
while stage 2 stays 13.35 ps long, because no pin capacitance changes the shape of the mux2i_2
output. It also lowers the sg13g2 inv_1 A fall capacitance from 3.749 fF to 2.683 fF, a factor of
1.40 below the charge over the full swing, which the sign-off comparison of pin capacitance (a
factor of 1.35) would fail. The full-swing definition therefore stays, and the case stays a listed
miss until the calculator carries more than one slew or receiver value per pin.
