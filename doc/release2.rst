Threshold sensitivity checks
============================

Release 2 is built part by part. This page holds the rules that its method and checks must follow, in
addition to the architecture, so that each check can tell a wrong sigma from a right one. Each rule
stands on ``signoff/pending`` only while its part is not built. Once built, a missed sigma gate
fails CI, and the cells it judged are left out of the written library and listed by name with
their measured error.

Threshold shift
---------------

A threshold shift δ is a change of the algebraic threshold, as in the architecture, so a positive δ
slows an n-channel device and speeds a p-channel one. The product applies it by adding a signed δ to
the ``delvto`` of the model instance inside the kit's device subckt. Each deck reads every instance's
nominal ``delvto`` into a vector before its first analysis, and every run of the deck then sets each
device with ``alter``, either to its nominal plus the shift or back to the nominal itself. The kit's
own value is therefore kept (the sky130 pfet_hvt carries −14.0 mV at W 1 um and −10.3 mV at
W 0.42 um), and nominal, +σ_i and −σ_i runs share one ngspice process. A nominal that ngspice cannot
read fails the deck. The code is in ``src/variation/shift.*``.

Each ``[devices.X]`` of a kit description names the instance, the sign and the measured ratio of its
DC ``delvto`` shift to δ (``delvto_dc_ratio``, see Shift check). A missing ``delvto_sign``, or any
value but +1 and −1, stops the read with the file, the line and the key, and so does a
``delvto_dc_ratio`` that is not a finite number above zero.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - ``delvto_instance``
     - ``delvto_sign``
     - Why
   * - sky130
     - nfet_01v8
     - Msky130_fd_pr__nfet_01v8 (BSIM4)
     - +1
     - BSIM4 adds ``delvto`` to the signed ``vth0``
   * - sky130
     - pfet_01v8_hvt
     - Msky130_fd_pr__pfet_01v8_hvt (BSIM4)
     - +1
     - the same, so a positive ``delvto`` lowers the threshold magnitude
   * - sg13g2
     - lv_nmos
     - Nsg13_lv_nmos (PSP, osdi)
     - +1
     - PSP shifts the threshold magnitude by ``delvto``
   * - sg13g2
     - lv_pmos
     - Nsg13_lv_pmos (PSP, osdi)
     - −1
     - the same, so a positive ``delvto`` raises the threshold magnitude

The gate source of the architecture is built as a netlist transform (``src/variation/gate_source.*``).
The gate of every MOS device D moves to a private node ``g_D``, and ``VD G g_D dc 0`` joins it to its
old gate node G. A source value of δ lowers the gate that D sees by δ, which raises its algebraic
threshold by δ whatever its channel, so the value is δ itself on both kits. A name that the cell
already uses stops the transform. Because the source lies outside the model, this route serves any
model, including one without a threshold parameter, and it is the reference against which the
``delvto`` signs are checked.

The decks keep ``delvto`` unscaled on every device. It is the paper's own definition of a threshold
shift and the parameter through which both kits draw their mismatch, so a one-sigma ``delvto`` moves a
device exactly as a one-sigma draw of the kit does, mobility term included. On the sky130 pfet_hvt
this shift differs from that of the gate source (Shift check).

The sensitivity and Monte Carlo decks step at 0.3 times the tables' steps (``release2_step_scale``: a
first step of 15 ps, the ramp in 33 segments, reruns of sharp edges at a sixty-seventh of their slew).
At the 50 ps step of the tables the slew sigma errs by up to a fifth (finding S1 of the review of the
50 ps step). At 0.3 the independent sigma holds to a ten times finer step, while the summed
second-order shift does not, so no mean shift is written (the review of the sensitivity step, T1 to
T5). A step scale whose ramp would have more than 400 segments is refused, because ngspice 45's
``alter`` of the ramp's PWL source takes no more.

At a step scale below 1 these decks run their points through ``arc_run.sp`` in place of the tables'
point. Every run and its finer rerun are halted by ngspice's ``stop when`` at the first time point
past the second slew threshold of the output edge and past the first ramp corner after the input's
threshold crossing, because nothing later is measured. Up to that point a run is the one that goes on
to the stop time, so its measures are the same, and each run still decides on its own whether and how
finely it is run again. A finer run still steps finely from time 0 to its edge, which on a slow ramp
is most of its cost. ngspice 45 cannot change the step cap within an analysis, because ``resume``
keeps the cap of the analysis it continues. At step scale 1, and in every deck of the tables, the
tables' point is kept and the deck text is unchanged. A characterisation of inv_1 of each kit with
the command of commit 7fd4b6a took all 11 decks of the cell from a cache that the command of commit
cf37591 had just filled, and wrote the same Liberty file.

Shift check
-----------

``idelcalc shift-check --kit kits/sky130.toml --corner tt_025C_1v80`` compares the two routes on the
cell of the kit's list with the fewest transistors (inv_1 on both kits), on the first device of each
channel type. The command exits 1 when any pair of delay changes moves in opposite directions, when
a DC shift misses its 2 % limit and its device does not stand on the pending list named by
``--pending`` as ``idelcalc:gate-source:KIT/DEVICE_KIND``, or when a ``delvto`` DC shift misses the
ratio check below, whether its device is listed or not. A gate-source row whose device does not miss
fails the run too, and a run that fails or lacks a measure fails the check. ``make shift-check`` runs
it on both kits with ``signoff/pending`` and fails when either kit fails. From an empty cache the two kits
took 24 s of wall time with ``-j 2`` on two cores, while other runs held the rest of the machine.
``--shift``, ``--current``, ``--drain`` and ``--step`` change δ and the DC definition below, and
``--step-scale`` the time step of the delay runs.

At DC the device is simulated alone with source and bulk at 0 V and 0.1 V across the channel
(−0.1 V for a p-channel device). Its threshold is the gate voltage at which the drain current
reaches 100 nA times W/L, interpolated on the logarithm of the current over a sweep in 1 mV steps.
The nominal sweep is followed, in the same process, by one sweep per route at δ = +10 mV and at
δ = −10 mV. Each measured shift must lie within 2 % of δ, which is the agreement of the two routes.

The ratio check holds each ``delvto`` DC shift to the ratio that its device kind records: it fails when
the shift lies more than 0.5 % of δ from ``delvto_dc_ratio`` times δ, at either sign. The pending
list excuses only the 2 % agreement, so a device on the list is held to its own measured shift all
the same. A device kind without a ratio fails the run with the name of the kit description, and so
does a kind of the kit that no probe measures. The ratios hold at 100 nA times W/L and 0.1 V, so a
run with another ``--current`` or ``--drain`` judges no ratio and fails. On both kits
the probed inv_1 holds every device kind of the description. The command prints, below each DC shift,
the ratio times δ and the distance of the ``delvto`` shift from it in percent of δ.

The delay is that of the cell's first arc and side state, with the output falling for the
n-channel device and rising for the p-channel one. It is simulated at two named points, the middle
of the kit grid (the middle index of both axes) and the last slew with the first load, first at
nominal and then once per route and shift. These runs step as the sensitivity decks do. The check reports the ratio of the gate-source delay change to the ``delvto``
delay change, and the two changes must have the same sign. At the tables' own step
(``--step-scale 1``) every ratio stays within 0.001 of the figures below.

.. list-table:: DC shift under ``delvto`` and the ratio of the kit description, the mean of both shifts over δ (the gate source gives exactly δ on every device)
   :header-rows: 1

   * - Device
     - Threshold
     - δ = +10 mV
     - δ = −10 mV
     - ``delvto_dc_ratio``
   * - sky130 nfet_01v8, inv_1 X0
     - 680.760 mV
     - +10.110 mV (+1.10 %)
     - −10.105 mV (+1.05 %)
     - 1.01075
   * - sky130 pfet_01v8_hvt, inv_1 X1
     - −871.730 mV
     - +9.261 mV (−7.39 %, past 2 %)
     - −9.277 mV (−7.23 %, past 2 %)
     - 0.92690
   * - sg13g2 lv_nmos, inv_1 XN0
     - 444.026 mV
     - +10.000 mV (0.00 %)
     - −10.000 mV (0.00 %)
     - 1.00000
   * - sg13g2 lv_pmos, inv_1 XP0
     - −434.888 mV
     - +10.044 mV (+0.44 %)
     - −10.044 mV (+0.44 %)
     - 1.00440

.. list-table:: Ratio of the gate-source to the ``delvto`` delay change, at +10 mV and at −10 mV
   :header-rows: 1

   * - Device and edge
     - Middle of the kit grid
     - Last slew, first load
   * - sky130 nfet_01v8, A to Y fall
     - 0.907, 0.909
     - 0.980, 0.981
   * - sky130 pfet_01v8_hvt, A to Y rise
     - 0.956, 0.948
     - 1.142, 1.137
   * - sg13g2 lv_nmos, A to Y fall
     - 1.000, 1.000
     - 0.999, 0.999
   * - sg13g2 lv_pmos, A to Y rise
     - 0.991, 0.991
     - 0.993, 0.993

The figures are from ``make shift-check JOBS=2`` with ngspice-45 at commit ceb23fe, at the decks'
step (0.3), which prints them. Every ``delvto`` shift of that run lies within 0.08 % of δ from its
ratio times δ. The halted runs of the decks print the same figures.

The routes differ because the mobility term of the model sees the threshold and not a gate offset.
BSIM4 with mobility model 0, which every sky130 bin uses, takes the vertical field from the gate
overdrive plus twice the threshold, so a change of ``delvto`` moves the mobility as well, while a gate
source moves the overdrive alone. In the sky130 nfet this adds about 1 % to the shift at DC and up to
10 % to the delay change. In the sky130 pfet_hvt it works against the shift, and the slow-input
delay, which follows the threshold, changes 12 % less than under the gate source.

No choice of the constant current brings the pfet_hvt within 2 %. With ``--current`` at 10 nA,
100 nA and 1 µA and ``--drain`` at 0.1 V and 1.8 V (a run of ``idelcalc shift-check`` on sky130 for
each pair, at δ = +10 mV), its ``delvto`` shift lies between 8.39 and 9.29 mV, while the nfet's lies
between 10.09 and 10.19 mV. A sweep in 0.25 mV steps (``--step 0.25mV``) gives the same shifts to
1 µV. The ``delvto`` route of the sky130 pfet_hvt therefore misses the 2 % agreement with the gate
source, and ``delvto``'s miss stands on the pending list with its measured shifts. The decks keep
``delvto`` unscaled on this device as on every other (Threshold shift). The sigma the product uses is
the spread of the kit's own draw through ``delvto`` (Device sigma), and scaling the pfet_hvt's shift
by 1 / 0.927 would put about 8 % more variation on every pfet_hvt than that draw, while no choice of
the constant current gives one scale (the shifts above span 8.39 to 9.29 mV). The ratio check holds
the pfet_hvt's ``delvto`` shift within 0.5 % of δ from 0.9269 times δ, so a change of the applied
shift fails the run although the row stands. The sg13g2 PSP devices follow the gate source within
0.5 % at DC and 1 % in delay.

Tests: a zero shift after a shift reproduces the nominal delay to the last digit on both kits and
both routes; a positive δ with the kit's sign raises the DC threshold of each kit's n- and
p-channel device and, with the sign flipped, lowers it; a positive δ slows the n-channel output
fall and speeds the p-channel output rise; the 2 % limit and the 0.5 % limit of the ratio check have
cases just inside and just past them on both sides of a positive and a negative δ; the transform
moves every MOS gate behind one source of its own and leaves the other devices alone; a missing or
garbled sign, and a ratio that is text, a list, negative, zero or not finite, fail with the file, the
line and the key, and a kind without a ratio fails naming the file; and the command fails on a
flipped sign, an unreadable ``delvto``, a cell outside the kit's list, a shift off its kind's ratio,
a kind without a ratio, a kind that no probe measures, another ``--current``, and a pfet_hvt ratio at
half its measured value while its row stands on the pending list. The fault ``pfet_double_shift`` of
the ``sky130_hd`` signoff doubles the shift that ``delvto`` gives every sky130 p-channel device, and
``make shift-check`` must fail on it with the ratio check's message.

Device sigma
------------

Each device size of the characterised cells takes its sigma from the kit's closed-form mismatch
expression for that size. The single fitted A_vt per kit and device kind is reported with its
residual per size, and a size uses it only where it lies within 10 % of the closed form, decided
without sampling. The sizes that do not are listed in ``reports/device_sigma.md``. The sigma
the product uses at each size is then compared with the ``delvto`` spread of a 300-device sample of
the kit's own mismatch model at that size, and the check fails beyond 15 %. This catches a pfet
coefficient of 11 mV um in place of 5.5 (a 100 % miss), which a comparison of the kit sample with
the kit expression alone cannot see. One 300-device sigma scatters by 4.1 %, so 15 % is more than
three and a half standard deviations.

The check is built as ``idelcalc device-sigma``. The kit description names, per device kind, the
model file that holds its subckt, the instance parameter that carries the draw (``delvto``), the
global coefficient that scales it and the kit's mismatch switch (``switch``), and per corner the
kit's own mismatch section: sky130 ``tt_mm``,
which sets ``MC_MM_SWITCH=1``, and sg13g2 ``mos_tt_mismatch``, whose subckts default to
``mm_ok=1``. The parameter values are read from those model files at run time. The sigma of
``delvto`` at a size is its change per unit of each ``agauss`` draw of the subckt, added in
quadrature. A draw in a global parameter is one value for the whole circuit, so it is no mismatch
and stays at its nominal value.

The fit is least squares on the ratio of fitted to kit sigma, each size counted once:
A_vt = Σ (1 / a_i) / Σ (1 / a_i²), where a_i is the coefficient that the kit's sigma implies at
size i. The sample deck holds 300 copies of the device line as the cell netlist writes it and prints
the ``delvto`` that ngspice drew for each, and the spread is their standard deviation about the
sample mean. The drawn ``delvto`` is read rather than a constant-current threshold from a DC sweep,
because it is the parameter that the product's sigma shifts, whereas a DC threshold also takes in
the width, length and mobility mismatch that sg13g2 draws besides. The seed of each size follows
from the kit, the device kind and the size. It is set by ``.options seed``, which ngspice turns into
``rndseed`` before the deck's parameters are drawn; a ``set rndseed`` in the control section would
come after the draws.

Larger samples
^^^^^^^^^^^^^^

``idelcalc device-sigma --larger-sample N`` draws every sampled size again with N devices, once at the
check's seed and once at a second seed of the size, and reports both spreads beside the check's. They
pass or fail nothing. The first 300 devices at the check's seed must repeat the check's draws value for
value, or the run fails, so that this figure extends the check's sample, while the second seed is
independent of it. ``make device-sigma`` sets N to 1,200, whose spread scatters by 2.0 %.

The check's largest error, −10.1 % for sg13g2 lv_nmos at W 0.74 um and L 0.13 um, belongs to its seed
and not to the sample deck. The deck writes the cells' device line (``sg13_lv_nmos`` with w, l, ng, ad,
as, pd, ps and m as the netlist gives them) under the same section ``mos_tt_mismatch``, in which
``mm_ok`` keeps its default of 1. The deck and the cells therefore take the same branch of the subckt
and draw ``delvto`` from the same expression, which scales with 1/sqrt(m) and holds no ng. ngspice
draws it that way: at the check's seed, m = 2 gives every device 1/√2 of its m = 1 value and ng = 2
the same value (``DeviceSigma.SampleDrawScalesWithMultiplierNotFingers``). The run of ``make
device-sigma JOBS=2`` at commit 7082097 gave the spreads below against the used 12.57 mV. It took its
45 decks from the simulation cache, which runs of the same decks at ``-j 2`` had filled the same day.

.. list-table::
   :header-rows: 1

   * - Devices
     - Seed
     - Spread (mV)
     - Error
   * - 300 (the check)
     - 1462396557
     - 13.99
     - −10.1 %
   * - 1,200
     - 1462396557
     - 13.68
     - −8.1 %
   * - 1,200
     - 941858481
     - 12.67
     - −0.8 %

At the second seed the spread lies 0.4 standard deviations of a 1,200-device spread from the kit's
value, while the check's seed stays high past its first 300 devices. Every other size of both kits
lies within 3.4 % of both its 1,200-device spreads, except sky130 nfet_01v8 at W 0.65 um, which lies
+5.5 % from its 1,200 devices at the check's seed and −1.0 % from those at the second seed. The check
and its 15 % limit are unchanged.

Sensitivity
-----------

``idelcalc sensitivity`` runs the method of the architecture on every arc, side state and output edge
of the cells (``src/variation/sensitivity.*``, ``combine.*``). The devices are every MOS transistor of
the cell, each with the sigma that the device-sigma section gives its size. One deck holds the
nominal run and, for each device i, a run at +σ_i and one at −σ_i, each over the same points of one
arc edge. The deck is the arc deck of the tables with every device set by ``alter`` before each run,
so nominal and shifted runs share one ngspice process. A deck holds whole points up to 1,000
transients, so a cell with many devices spreads an edge over several decks. A deck with a missing
measure runs again with the tables' longer settling time, up to the kit's number of reruns, and a
deck that fails, or whose delvto nominals cannot be read, fails its edge with the deck kept.

Per point and for the delay and the written output slew alike, Δ_i = (d(+σ_i) − d(−σ_i)) / 2 and the
second-order shift is (d(+σ_i) + d(−σ_i)) / 2 − d_0. The independent sigma is the root-sum-square of
the Δ_i, and the correlated sigma is the magnitude of their sum. Because every run moves the
algebraic threshold, a common upward shift raises each n-channel threshold magnitude and lowers each
p-channel one, which is the sign rule of the paper's section 2. μ is d_0 plus the sum of the
second-order shifts, a true mean (the paper's equation 1 omits the division by n). 3σ/μ is taken only
where μ is at least 10 ps. The report gives per arc the worse of rise and fall at the middle of the
kit grid, and the largest over every point and both edges.

The variation file of a cell holds the independent sigma of delay and slew for every timing group of
its NLDM file. μ − d_0 stays in the per-cell results and the reports and is not written, because at
the decks' step it carries step error (the first paragraphs of this page). A conditional group takes its side state's
figures. A default group takes, at every point and for each edge, the figures of the state of its
sense with the largest nominal delay there, the first on a tie, as its NLDM tables do.

Points between grid points
^^^^^^^^^^^^^^^^^^^^^^^^^^

Each arc edge is also run at its unseen point, the midpoints of the intervals just above the middle
index of both axes, and the interpolated independent sigma of delay and of slew must lie within 5 %
or 0.2 ps of the deck's. The check judges this one point of each arc edge. In the two slowest
input-slew intervals the slew sigma is far from bilinear, and interpolated slew sigmas there fail a
Monte Carlo of the kit's mismatch model by far more than 15 %, while the delay sigma holds. Where any
edge of an arc misses, the unseen point's slew and load join that arc's sigma grid, the new grid
lines are simulated for every edge of the arc, and the unseen point of the new grid is judged, for at
most the kit's ``refinement_rounds`` (3). The slew sigma is where this happens: it passes through
zero where the output slew stops following the input slew, and the root of a sum of squares bends
sharply there. An arc that still misses after the last round leaves its cell's variation file out of
the written library, and the cell stands on ``signoff/pending`` as ``idelcalc:sensitivity:KIT/CELL``
with its measured figures. The unseen check itself is an accuracy gate, so a row of its own
(``idelcalc:unseen:...``) fails ``make pending``, as do ``read-back`` and ``pocv`` rows.

Runs
^^^^

``make sensitivity`` runs every arc of both kits at every kit grid point and writes the variation
files into ``lib/``, the per-cell results in JSON into ``build/sensitivity/`` and the reports
``reports/release2_sky130.md`` and ``reports/release2_sg13g2.md``, then merges the libraries. It also
runs the gate-source route at the five named points of every arc edge, and the reports give its
independent sigma beside the ``delvto`` one. The command prints the counts of arc edges, points,
decks, transients and model loads.

The committed variation files come from two runs of ``idelcalc sensitivity --points grid
--gate-source -j 8`` on 2026-12-20 into one simulation cache, each timed in one piece on this 8-core
machine while other runs held three to four of its cores (load averages of 10 to 17): sg13g2 at the
decks of the ``gmin`` operating point (commit a651068) and sky130 at commit 2258543, whose decks are
those of the earlier sky130 files, so that every sky130 sigma came out unchanged to the byte. The
sg13g2 files and report were then written again from that cache at commit 2258543, all 142 decks
from the cache, so that their comment and report carry the scope of the tables.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - Arc edges
     - Decks
     - Transients
     - ngspice elapsed (s)
     - Wall (s)
   * - sg13g2, ``-j 8``
     - every cell of the kit
     - 48
     - 134
     - 45,710
     - 23,924
     - 3,046
   * - sky130, ``-j 8``
     - every cell of the kit but fa_1
     - 56
     - 176
     - 78,090
     - 18,035
     - 2,332

Every unseen point held, 96 of 96 on sg13g2 and 112 of 112 on sky130, some after points were gained.
sg13g2 mux2_1, whose two rise edges had failed at the ``newton`` operating point (a singular matrix at
its internal node ``net6``), ran in full. The run of sky130 fa_1, 36 arc edges and about 113,000
transients, is not made yet, so fa_1 has no variation file and stands on the pending list. The whole
run was therefore not timed in one piece at ``-j 8`` or at ``-j 2``. The two runs above took 5,378 s
of wall time at ``-j 8`` for 123,800 transients, 0.34 ngspice-s a transient, and at that rate fa_1
adds about 38,000 ngspice-s, so the whole run takes about 80,000 ngspice-s: about 2.8 hours at ``-j 8``
and 11 hours at ``-j 2``, an estimate from elapsed times measured under load and not a run.

``make bench-sensitivity`` runs both edges of sky130 inv_8 A and nor4_2 A and of sg13g2 buf_8 A and
nor3_1 A at the five named points and the unseen point, from an empty cache of its own under
``build/bench-sensitivity``, and prints ngspice's counts summed over the arc decks. It is a
benchmark and no part of CI. The two runs below were made one after the other at ``JOBS=3`` while
other runs held two to four cores: the earlier decks through the target with ``IDELCALC`` set to the
command of commit 2258543, and the halted runs with the command of the commit that brought them.

.. list-table::
   :header-rows: 1

   * - Decks
     - Arc decks
     - Transients
     - Timepoints
     - Iterations
     - ngspice elapsed (s)
     - Per transient
   * - run to the stop time
     - 8
     - 1,056
     - 1,275,101
     - 3,422,610
     - 206.2
     - 1,207 timepoints, 0.195 s
   * - halted
     - 8
     - 1,056
     - 651,953
     - 1,875,016
     - 119.3
     - 617 timepoints, 0.113 s

A transient takes 1.96 times fewer timepoints, 1.83 times fewer iterations and 1.73 times less of
ngspice's elapsed time, short of half. The counts repeat exactly from run to run, and the times move
with the load. Each arc deck loads the models once, in 0.40 s on sky130 and 0.03 s on sg13g2, and
the operating points take 1.0 % of the iterations on sky130 and 2.8 % on sg13g2, where every one is
found by gmin stepping. Most of the remaining cost lies in the finer runs of sharp edges, which step
finely from time 0 to the end of their edge. Letting the nominal run of a point decide the finer
step of its ±σ_i runs, so that every run of a sharp point is one finer run, brought the same
benchmark to 0.085 s a transient with the command of commit 7fd4b6a (2.2 times less, at ``JOBS=1``),
with every sigma of the benchmark within 0.18 of the step test's bound of runs at step scale 0.03. It moves small slew sigmas by up to 0.53 %
(sky130 inv_8 fall at the last slew and first load, 0.00865 ps to 0.00933 ps), past the 0.1 % of
the read-back, so it waits for a full run that writes every variation file again.

``make sensitivity-ci`` runs the five named points (the four corners of the kit grid and its middle)
and the unseen point of a fixed list of arcs: sky130 inv_8 A, nor4_2 A and nor4_2 D, and sg13g2
nor3_1 A and buf_8 A, which cover every cell of the CI sample. Both nor4_2 arcs run so that exchanged
arcs show. Each named sigma of delay and slew is read back from the merged library by cell, output
pin, related pin, sense and ``when`` and by its index values, and must lie within 0.1 % of the deck's.
The unseen point of the written sigma grid is judged against the written table. A missing table, a
named point that is not on the written index, or a miss fails the target.

Monte Carlo draws
-----------------

An independent sample draws z_i from a standard normal for every device and shifts device i by
z_i σ_i. A correlated sample draws one z and shifts every device by z σ_i, with the sign
convention of the correlated sigma. The σ_i are the product's, so the device-sigma check above
covers them.

Sigma per point
---------------

The pooled ratio R of an arc class is kept. Two further checks see what R alone cannot:

- The predicted sigma is read back from the written Liberty variation tables by pin names and
  index values, and compared with the sensitivity deck at the five named points within 0.1 %. This
  catches exchanged tables, transposed slew and load axes and exchanged arcs exactly.
- Each point's ratio r of sampled to predicted sigma is held to its class's R: r / R lies within
  z σ_r of 1, with σ_r = 0.071 for 100 samples and z chosen from the number of comparisons N of the
  run so that a correct method fails with a chance of at most 1 % over the whole run (z = 4.75 for
  N = 5,000). A miss leaves the cell out and lists it with the point and its ratio.

Committed Monte Carlo results
-----------------------------

The full run commits, per arc class of every written cell, its per-point sampled sigmas together
with the cache keys of its Monte Carlo decks (which cover the deck text, model and osdi digests,
the ngspice version, the seeds and the sample count) and the SHA-256 of the variation tables it
judged. CI fails when a written cell has no result, when a key or table digest differs from the
current build, or when a committed result misses its bound. CI's rerun of its fixed list must
reproduce the committed per-point sigmas to the printed digits.

Variation files
---------------

The sensitivity engine writes the variation of a cell to a file of its own, ``<cell>.variation.toml``,
beside the cell's NLDM file in ``lib/<kit>/<corner>/``. The file is TOML and not Liberty, because it
holds only the ocv tables, and a Liberty reader takes such a file for a library whose timing groups
lack their delay tables and name pins that it does not declare. The merged library, which holds both,
is the one that timing tools read. The file uses Liberty's names, and its numbers are in the units it
states (1 ns and 1 pF as written).

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``comment``
     - the writing command, then what the tables carry, as the next section describes
   * - ``library``
     - the corner's library name, which must be that of the NLDM files it is merged with
   * - ``time_unit``, ``capacitive_load_unit``
     - the units of the tables' times and loads
   * - ``cell``
     - the cell
   * - ``[[timing]]``
     - one entry per timing group, with the ``pin``, ``related_pin``, ``timing_sense``,
       ``timing_type``, ``when`` and ``sdf_cond`` of the NLDM group it belongs to (the default group
       without ``when``) and a table per quantity below
   * - ``[timing.QUANTITY]``
     - ``index_1`` the input slew, ``index_2`` the load and ``values`` one list per slew, on the arc's
       sigma grid (the kit's own index grid with the points gained between grid points), and
       ``sigma_type = "early_and_late"`` on a sigma table

.. list-table::
   :header-rows: 1

   * - Quantity
     - Contents
   * - ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``
     - independent sigma of the delay
   * - ``ocv_sigma_rise_transition``, ``ocv_sigma_fall_transition``
     - independent sigma of the output slew, which does not interpolate in the two slowest
       input-slew intervals (section Points between grid points)
   * - ``ocv_mean_shift_cell_rise``, ``ocv_mean_shift_cell_fall``
     - mean shift of the delay, read where present; the engine does not write it yet (the pending
       row ``idelcalc:plan:mean-shift``)

The engine fills a ``variation::CellVariation`` and writes it with ``write_variation``, and
``read_variation`` reads a file back (``src/variation/variation_tables.*``). The writer refuses a
negative or non-finite sigma, a table whose values do not fill its grid, a grid that is not
increasing, an NLDM quantity, and a mean shift without the delay sigma of its edge. The reader
refuses the same, and fails with the file's name and line on a TOML syntax error, an unknown key, a
missing one, a value that is not a number, a unit it cannot read, and a ``sigma_type`` other than
``early_and_late`` or on a mean shift.

``idelcalc merge`` takes a file named ``*.variation.toml`` as a variation file. Each of its timing
groups joins the one NLDM timing group of the same cell, output pin, ``related_pin``, ``when``,
``timing_sense`` and ``timing_type``, and its tables are written into that group in the merged
library's units, on a ``lu_table_template`` of their grid that is named like the NLDM templates and
placed ahead of the cells. The ``when`` is compared without spaces and a missing ``timing_type``
counts as combinational. The sense is part of the match because a binate arc has one default group
per sense. The merge fails with the variation file's name and line on a library name unlike the NLDM
files', a cell whose NLDM file is not in the list, a group with no match or with two, a table that
the NLDM group already holds, and a second variation file of one cell. A template of the merged
files whose name stands for another grid fails at its own line. ``make merge`` takes every
``*.lib`` and ``*.variation.toml`` file of each corner folder. The fault build of nor4_2 leaves out
the committed nor4_2 variation file together with its NLDM file and takes the fault build's own where
one is written. The other readers of ``lib/`` name their files or glob the JSON summaries. Yosys with
``abc -liberty`` maps both designs onto a copy of the sky130 library with ocv tables in every timing
group, and OpenSTA reads that copy without a warning (a run of ``synth/mapping.py`` and
``sta/read_liberty.tcl`` on a copy with the sigma and mean shift tables derived from the NLDM ones).

``idelcalc liberty-read`` (``make liberty-read``) reads each Liberty file of a configuration's
committed corner folders (``lib/sky130/*/*.lib``, ``lib/sg13g2/*/*.lib`` or
``lib/sky130_extracted/*/*.lib``) alone in a fresh OpenSTA process, because two cell files of one
corner carry the same library name. Every line that OpenSTA prints, other than the line the script
prints after ``read_liberty``, is a finding, and the row ``liberty_files_read_clean`` of each sign-off
configuration fails on any error or warning. A file that OpenSTA does not read to its end, a missing
file and a missing ``sta`` fail the command without a figure. The merged libraries are left to
sign-off's own Liberty check.

Scope of the tables
-------------------

The tables carry threshold variation only, the sigma of each device's ``delvto`` draw. The kit's
mismatch model can draw more per instance, so the comment of every variation file and the opening
paragraphs of each sensitivity report name what the kit draws besides. ``idelcalc sensitivity``
reads this from the kit's model files before its first deck (``src/kits/mismatch_scope.*``). A
name = value pair of the device line inside a device subckt counts as drawn where an ``agauss`` or
``gauss`` of the subckt's own text moves it while the switch is 1 and leaves it at its nominal while
the switch is 0. A draw in a global parameter is one value for the whole circuit and does not count.
The switch is a parameter of the subckt on sg13g2 and a global parameter on sky130.

.. list-table:: Per-instance draws of the kits' mismatch models
   :header-rows: 1

   * - Kit
     - Devices
     - Switch
     - Drawn per instance
   * - sky130
     - nfet_01v8, pfet_01v8_hvt
     - ``MC_MM_SWITCH``, 1 in ``tt_mm``
     - ``delvto``
   * - sg13g2
     - lv_nmos, lv_pmos
     - ``mm_ok``, 1 by default in each subckt
     - ``w`` (σ 4 nm), ``l`` (σ 2 nm), ``delvto`` and ``factuo``

On sky130 the tables therefore cover every per-instance draw of the kit's model. On sg13g2 they
leave out width, length and mobility. The length term does not shrink with width, so it weighs most
on wide devices such as those of buf_8. An ``agauss`` whose sigma argument is 0 gives its nominal,
as in ngspice 45, which is how ``mm_ok=0`` turns the sg13g2 draws off.

The reader fails on a draw that moves a parameter with the switch at 0, on branches of a
conditional subckt that draw different parameters or name different devices, on a ``.model`` card
inside the subckt that draws, and on a switch that is neither a subckt parameter nor a global one.
A corner whose mismatch models cannot be read, a device kind that draws nothing, and one whose draws
leave out ``delvto`` fail the command with the kit description and the device kind, and the writer
refuses a variation file without the scope text.

Full mismatch model
^^^^^^^^^^^^^^^^^^^

``idelcalc full-mismatch`` measures what the sg13g2 tables leave out on a fixed list of arc edges.
One deck per edge holds the cell under the kit's mismatch section (``mismatch_models``) with
``mm_ok=1`` on every instance. Before each of its 100 samples ngspice's ``mc_source`` reloads the
cell and draws every device afresh, and one ``setseed 1`` before the first sample fixes the draws.
A ``.options seed`` in the deck would be applied again at every reload and give each sample the same
draws, so the deck sets none. The deck runs in one ngspice process with one thread, measures delay
at the thresholds of the tables' decks, and steps as the sensitivity decks do. The sigma is the
samples' standard deviation with the n − 1 divisor, which scatters by about 7 % at 100 samples. The
written sigma is read from the merged library by cell, pins, ``when`` and index values at the same
slew and load. No bound is set on the ratio. A missing delay reruns the deck with the longer
settling time, and a failed point, a garbled value or an unconfirmed seed fails the command.

``make full-mismatch`` runs sg13g2 buf_8 A rise, a21oi_1 A1 fall when ``A2&!B1`` and nor3_1 A fall
at the middle of the kit grid and at the last slew with the first load, writes the figures file
``reports/full_mismatch_sg13g2.md`` and puts it into the sg13g2 sensitivity report as its last
section. ``make sensitivity`` includes the same file when it rewrites that report. The command
refuses a kit whose switch is a global parameter, which is sky130's case, because the decks set the
switch per instance. sky130 draws ``delvto`` alone, so its tables already cover its model. CI does
not run the target.

.. list-table:: Full-model sigma of 100 samples against the written sigma (sg13g2)
   :header-rows: 1

   * - Arc edge
     - Point
     - Full-model σ (ps)
     - Written σ (ps)
     - Ratio
   * - buf_8 A to X rise
     - middle
     - 6.293
     - 3.169
     - 1.986
   * - buf_8 A to X rise
     - last slew, first load
     - 20.751
     - 17.926
     - 1.158
   * - a21oi_1 A1 to Y when ``A2&!B1`` fall
     - middle
     - 10.398
     - 9.200
     - 1.130
   * - a21oi_1 A1 to Y when ``A2&!B1`` fall
     - last slew, first load
     - 31.953
     - 29.754
     - 1.074
   * - nor3_1 A to Y when ``!B&!C`` fall
     - middle
     - 6.603
     - 6.472
     - 1.020
   * - nor3_1 A to Y when ``!B&!C`` fall
     - last slew, first load
     - 30.959
     - 32.148
     - 0.963

The figures are from ``make full-mismatch JOBS=2`` at commit 90d2ca4 with ngspice-45 on the
committed libraries (3 decks, 600 transients, 141 s of wall time and 231 s of ngspice's elapsed
time). A timing engineer who reads the sg13g2 tables as the kit's local variation under-reads buf_8
A rise by half at the middle of the grid. On a21oi_1 and nor3_1 the two agree within 13 %, and the
nor3_1 figures lie within the sample scatter of 1.

Tests: the sample sigma of a made-up list against a hand calculation with the n − 1 divisor; a
missing measure, a garbled one, a failed point and a missing or other seed; the reader on made-up
models under a subckt switch and a global one, with an ungated draw, uneven branches and a drawing
``.model`` card; the real kit files, where sky130 nfet_01v8 and pfet_01v8_hvt draw ``delvto`` alone
and sg13g2 lv_nmos and lv_pmos draw ``w``, ``l``, ``delvto`` and ``factuo``; a kit whose mismatch
models cannot be read or that draws nothing; the scope text of a made-up kit in the comment of a
written variation file and in a report; and a four-sample ngspice run of sg13g2 inv_1 whose spread is
exactly zero with ``mm_ok=0`` and non-zero with ``mm_ok=1``.

Path mean and sigma
-------------------

Where the chosen timing group of every stage holds the ``ocv_sigma`` table of the delay of its output
edge, ``idelcalc delay`` adds three columns to each stage: the mean shift, the mean and the
independent sigma, each looked up at the stage's own input slew and load with the calculator's
table lookup. The mean is the NLDM delay plus the ``ocv_mean_shift`` value where the group holds one,
and the NLDM delay itself where it does not (the shift column then reads ``none``), which is the case
for every library the engine writes now. The path mean is the sum of the stage means. The path sigma
is the root-sum-square of the stage sigmas. It leaves out the variation that reaches a stage through
its input edge, whose slew and arrival carry the driver's mismatch, so it is lower than the sigma of
a Monte Carlo of the whole path. The marks
``shift:`` and ``sigma:`` flag those lookups off their grid. A group with a mean shift but no sigma of
that edge fails with the library's file and the group's line. A library without the tables prints as
before, and where only some stages hold them a line names the others.

OpenSTA POCV check
------------------

OpenSTA 3.1.0 turns on POCV with ``set sta_pocv_mode normal`` (the modes are ``scalar``, ``normal``
and ``skew_normal``) and reports an arrival as its mean plus ``sta_pocv_quantile`` (3 by default)
times its sigma. In the normal mode it reads the ``ocv_sigma`` tables, looks them up at the mean
slew, adds the means and the variances of the stages of a path, and ignores ``ocv_mean_shift``. Its
``skew_normal`` mode reads the mean shift but takes the sigma from ``ocv_std_dev`` tables, which the
project does not write, so the ``ocv_sigma`` tables give it no sigma. The mode must be set before
anything is timed, because OpenSTA 3.1.0 ends with a segmentation fault when it changes after a
``report_checks``. These findings come from runs of OpenSTA 3.1.0 on a two-inverter library with
made-up tables and from the source of its normal mode (``DelayOpsNormal``).

``idelcalc pocv-check LIB CHAIN...`` writes each chain's netlist and a script that sets the normal
mode and quantile 0 before it reads the library, reports the paths of both input edges, sets quantile
1 and reports them again. At quantile 0 OpenSTA merges slews by their means, as the calculator's
``opensta`` slew mode does. OpenSTA's sigma at each stage output and at the path end is the arrival at
quantile 1 less the one at quantile 0. The calculator's is the root-sum-square of its stage sigmas
up to that stage, in the ``opensta`` slew mode. Each must lie within 1 % of OpenSTA's. Both read
the same tables with the same interpolation at slews that agree within the calculator's 0.5 % bound,
and on the test case they agree within 0.0001 %. A table read at twice its value misses by 100 % at
the output of the first stage. At a later stage of sigma s after a root-sum-square S it misses by
√((S² + 4s²) / (S² + s²)) − 1, which passes 1 % while s is at least 8 % of S. A stage without the
tables, a failed OpenSTA run or a report that cannot be read fails the check.

``make pocv-check`` runs it on ``sky130_gates`` with the sky130 library and on ``sg13g2_gates`` with
the sg13g2 library. CI runs it on the merged libraries, whose cells on both chains carry variation tables. The unit tests run it on ``tests/cases/variation/pocv.lib``, whose
ocv values are made up, and hold the calculator's means and sigmas against a hand calculation there.
A copy of that case with the nand2 sigmas doubled, read by OpenSTA alone, misses at the nand2 stage
and the path on both edges while the inverter stage agrees.

SDF values
----------

Besides OpenSTA reading the SDF without a warning and the order of minimum, typical and maximum, one
nor4_2 chain instance, whose rise delay is several times its fall delay and whose independent sigma
is at least 2 ps, has all six IOPATH values compared with a hand calculation of μ − 3σ, μ and
μ + 3σ from its tables at the instance's own slew and load, with the independent sigma. The SDF is
written to 0.001 ps and the comparison holds to 0.01 ps, so a multiple of 2.9 or 3.1 in place of 3
fails, and so do exchanged rise and fall triplets.

Tests and faults
----------------

Each limit (10 % fit, 15 % device sigma, 0.1 % read-back, the r / R bound, 0.01 ps SDF) has a case
just past it and one just inside it, and each pick of a larger or smaller value is tested in both
orders. A missing or garbled sample file, result or digest fails. Besides the three faults of the
architecture, these faults are planted as patches: a pfet A_vt of 11 mV um, transposed slew and
load in the variation tables, exchanged A and D arcs of nor4_2, Monte Carlo draws through the gate
source, a stale table digest on a cell outside CI's list, and SDF at μ ± 6σ.
