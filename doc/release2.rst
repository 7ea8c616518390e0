Threshold sensitivity checks
============================

Release 2 is built part by part. This page holds the rules that its method and checks must follow, in
addition to the architecture, so that each check can tell a wrong sigma from a right one. Each rule
stands on ``signoff/pending`` only while its part is not built. Once built, a missed sigma gate
fails CI, and the cells it judged are left out of the written library and listed by name with
their measured error.

Threshold shift
---------------

A threshold shift δ is a change of the algebraic threshold, as in the architecture. Both the
sensitivity decks and the Monte Carlo decks apply it by adding to the instance's own ``delvto``,
which keeps the kit's nominal value (the sky130 pfet_hvt already carries −14.0 mV at W 1 um and
−10.3 mV at W 0.42 um). The sign that ``delvto`` needs for a given δ is fixed per kit and channel
type in the kit description, because a positive ``delvto`` slows a sg13g2 p-channel device but
speeds a sky130 pfet_hvt. The gate source of the architecture remains as a DC cross-check only,
because it moves delay 5 to 18 % less than ``delvto``.

The sensitivity and Monte Carlo decks step ten times finer than the arc decks of the tables (a
hundred ramp segments, a first step of 5 ps, reruns at a two-hundredth of the slew), because at the
50 ps step of the tables the second-order shift of a one-sigma pair is lost in step error (finding
S1 of the review of the 50 ps step in the design review findings). Their step test holds Δ and the
second-order shift to a run ten times finer again.

Tests: a zero shift reproduces the nominal delay exactly; for one device of each kit and channel
type, a positive δ moves the delay the same way under ``delvto`` and under the gate source, and the
threshold shift of both agrees at DC.

Device sigma
------------

Each device size of the characterised cells takes its sigma from the kit's closed-form mismatch
expression for that size. The single fitted A_vt per kit and device kind is reported with its
residual per size, and a size uses it only where it lies within 10 % of the closed form, decided
without sampling. The sizes that do not are listed in the committed sensitivity report. The sigma
the product uses at each size is then compared with the ``delvto`` spread of a 300-device sample of
the kit's own mismatch model at that size, and the check fails beyond 15 %. This catches a pfet
coefficient of 11 mV um in place of 5.5 (a 100 % miss), which a comparison of the kit sample with
the kit expression alone cannot see. One 300-device sigma scatters by 4.1 %, so 15 % is more than
three and a half standard deviations.

The check is built as ``idelcalc device-sigma``. The kit description names, per device kind, the
model file that holds its subckt, the instance parameter that carries the draw (``delvto``) and the
global coefficient that scales it, and per corner the kit's own mismatch section: sky130 ``tt_mm``,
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
