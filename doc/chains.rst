Chains against transistors
==========================

``idelcalc chains LIB... CHAIN...`` writes one transistor-level deck per chain case from
``decks/chain.sp``, ``chain_edge.sp`` and ``chain_stage.sp``, runs it through the same runner and
cache as the characterisation, and compares the calculator's path delay and last output slew with
ngspice's for both input edges. The deck holds the kit subckts as characterised, the model lines
with their digests, one instance a stage, each stage's lumped load as a capacitor, the side pins
at their rails and an ideal ramp at the chain input whose time between the library's slew
thresholds is the case's slew times the slew derate. The next stage's transistors are the only pin
load. The step rule is that of the arc decks.

A case and edge passes when the path delay and the output slew of the calculator both differ from
ngspice's by at most 10 % of the ngspice path delay. This is an accuracy gate: ``make chains-ci``
runs ``sky130_gates``, ``sg13g2_buffers`` and ``sg13g2_gates``, which together use every cell of
CI's sample, and fails CI on a miss; ``make chains`` runs every case and writes
``reports/chains.md``. A failed run or measure fails the case.

The report also gives each output slew error relative to ngspice's slew, which is not bounded.
Six case edges differ there by more than 10 %, the largest being ``sg13g2_aoi`` with a rising
input (68.16 ps against 39.32 ps, +73 %). The calculator carries a pin's slew as OpenSTA 3.1 does,
the largest over every arc into the pin, including groups whose ``when`` does not hold and side
pins at zero slew, while the transistors follow the active arc alone. In ``sg13g2_aoi`` that slew
also raises the next stage's delay, which leaves the path delay 7.39 % above ngspice. Two other
causes were seen in short chains: a real output waveform is not the linear ramp that a single
slew describes, and one pin capacitance cannot match both the delay and the slew of a stage
driving a real gate. These figures are from the ``make chains`` run named in the report.
