UGF ratio, attempt 4: the pair set flat at 0.5 mA
=================================================

What changed
------------

Cm and CN were set so that the dominant closed-loop pair is maximally flat at tt and 0.5 mA. The
loop bench reads Q from T / (1 + T) as |H(f90)| / |H(0)|. CN went from 0.29 to 0.10 pF (an 8 um
square MIM) and Cm from 3.5 to 4.7 pF (56 um). Stage 1 is the re-biased one (weak-inversion pair,
1.5 uA tail), and the wake boost gained a large-error pull-down and a preset of n1, so that the
wake stays within 5 us with the larger Cm.

The NCC lags by 14 to 26 deg at the crossing at 0.5 mA. Through CN this lag puts a negative
conductance on the gate, so every CN raises Q, and Cm lowers Q only slowly. With the first-cut
stage 1, Cm at 7.8 pF and CN at 0.29 pF still gave Q = 0.82. Cm at 7.8 pF and CN at 0.10 pF gave
Q = 0.70 with the re-biased stage 1, but then a full load step took longer than the retention
window of the whole-circuit bench to recover (1173 mV against 1176 mV at tt), so Cm was cut back
to 4.7 pF, where Q is 0.73.

Figure
------

The ratio was 1.03 against 1.3: 1.78 MHz with NCG and 1.73 MHz without CN at a comparison Cm of
7.2 pF. At equal Cm (4.7 pF) the comparison design crossed with 60.8 deg, a ratio of 1.04. The
phase margin with NCG was 63.2 deg.

Run
---

``signoff sim signoff/ldo.toml ncg_gain --corner tt`` and ``signoff sim signoff/ldo.toml loop
--corner tt --at iload=0.0005 --at vdd=1.8``, schematic. With Cm at 7.8 pF the same runs gave
1.04 before and 1.03 after stage 1 was re-biased.

Why it misses
-------------

A flat pair needs about 63 deg of margin, where the bound of the analysis, 1/sin^2(PM), is 1.25
even with full cancellation. The NCC's lag leaves room for so little CN that it cancels about a
fifth of the gate capacitance, so the ratio stays near 1.
