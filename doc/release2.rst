Threshold sensitivity checks
============================

Release 2 is not built yet. This page holds the rules that its checks must follow, in addition to
the method of the architecture, so that each check can tell a wrong sigma from a right one. Every
check below stands on ``signoff/pending`` until it is built and passes.

Device sigma against the kit
----------------------------

The sigma that idelcalc uses for a device, A_vt / sqrt(W L m), is compared for every device size of
the characterised cells with the ``delvto`` spread of a 300-device sample of the kit's own mismatch
model at that size. The check fails when they differ by more than 15 % at any size. This catches a
pfet coefficient of 11 mV um in place of 5.5 mV um, which a comparison of the kit sample with the
kit expression alone cannot see. Where one coefficient per device kind misses the limit at some size
(the sky130 nfet at W 0.42 um and 0.65 um differs by about 15 %), the sigma of that size is taken
from the kit's expression instead of the fit.

Monte Carlo draws
-----------------

The Monte Carlo deck applies each draw through the model's own threshold parameter (``delvto`` of
the sky130 BSIM4 instance, and the matching instance parameter of the sg13g2 PSP models), not
through the gate source of the sensitivity decks. The gate source moves a delay 5 to 18 % less than
``delvto``, so a Monte Carlo check that drew the same gate sources would repeat that bias and still
give R near 1. Where the gate source misses the 15 % bound against these draws, the sensitivity deck
uses the threshold parameter as well.

Per-point sigma limit
---------------------

The pooled ratio R = sqrt(sum of sampled variances / sum of predicted variances) of an arc class is
kept, and each arc and point is also held to its own limit: the sampled and predicted sigma agree
within 30 % or 0.5 ps, whichever is larger. The pooled ratio alone cannot see predictions that are
exchanged between points or arcs of a class (slew and load transposed, or the A and D arcs of nor4_2
swapped), nor a small sigma that is off by a factor of 2 among large ones. At 100 samples one sigma
scatters by 7.1 %, so 30 % is more than four standard deviations.

Monte Carlo results of every written cell
-----------------------------------------

The full Monte Carlo run commits, for every arc class of every written cell, its result together
with the SHA-256 digest of the variation tables it judged. CI fails when a written cell has no
result, when the digest differs from that of the committed tables, or when a committed result is
outside its bound. A cell whose class misses is left out of the written library and stands on the
pending list with its measured R.

SDF values
----------

Besides OpenSTA reading the SDF without a warning and the order of minimum, typical and maximum, one
chain instance whose rise and fall delays differ clearly (a nor4_2 stage) has all six of its IOPATH
values compared with a hand calculation of μ − 3σ, μ and μ + 3σ from its tables at the instance's own
slew and load. This catches exchanged rise and fall triplets and a multiple of sigma other than 3.
