UGF ratio, attempt 1: first-cut compensation
============================================

What changed
------------

Nothing beyond the first cut. Cm is a 48 um square MIM (3.5 pF) from VOUT to n1 and CN a 14 um
square MIM (0.29 pF) from the NCC output to the pass gate. The ncg_gain bench searched the
comparison design (CN left out) for the Cm that gives the same phase margin at tt and 0.5 mA.

Figure
------

The ratio was 1.16 against 1.3: 2.05 MHz with NCG and 1.77 MHz without CN at a comparison Cm
of 3.8 pF.

Run
---

Full ``signoff run signoff/ldo.toml`` of the first cut, ncg_gain bench at tt, schematic.

Why it misses
-------------

The loop crosses at the output pole, A2 gm_pass / (2 pi C), which does not depend on the gate
capacitance. CN only removes part of the gate pole's lag at the crossing, and the comparison
design buys that phase back with 0.3 pF more Cm at almost no cost in UGF.
