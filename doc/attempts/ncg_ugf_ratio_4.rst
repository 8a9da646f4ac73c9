UGF ratio, attempt 4: the pair set flat at 0.5 mA
=================================================

What changed
------------

Cm and CN were set so that the dominant closed-loop pair is maximally flat at tt and 0.5 mA. The
loop bench reads Q from T / (1 + T) as |H(f90)| / |H(0)|. Cm went from 3.5 to 7.8 pF (a 72 um
square MIM) and CN from 0.29 to 0.10 pF (8 um). Stage 1 is the re-biased one (weak-inversion
pair, 1.5 uA tail), and the wake boost gained a large-error pull-down and a preset of n1 so that
the wake still meets 5 us with the larger Cm.

The NCC lags by 14 to 26 deg at the crossing at 0.5 mA, and this lag makes CN add a negative
conductance at the gate, so any CN raises Q. Cm lowers Q only slowly. With the first-cut stage 1,
Cm at 7.8 pF and CN at 0.29 pF still gave Q = 0.82.

Figure
------

The ratio was 1.03 against 1.3: 1.80 MHz with NCG and 1.75 MHz without CN at a comparison Cm of
17.7 pF. At equal Cm (7.8 pF) the comparison design crossed with 63.6 deg, a ratio of 1.04. The
phase margin with NCG was 65.9 deg, and Q was 0.70 at 1.8 V.

Run
---

``signoff sim signoff/ldo.toml ncg_gain --corner tt`` and ``signoff sim signoff/ldo.toml loop
--corner tt --at iload=0.0005 --at vdd=1.8``, schematic. Before stage 1 was re-biased, the same
Cm and CN gave 1.04 (1.84 against 1.77 MHz) and Q = 0.72.

Why it misses
-------------

A flat pair needs about 65 deg of margin, where the bound of the analysis, 1/sin^2(PM), is 1.20
even with full cancellation. The NCC's lag leaves room for so little CN that it cancels about a
fifth of the gate capacitance, so the ratio stays near 1.
