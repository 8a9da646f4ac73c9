UGF ratio, attempt 4: the pair set flat at 0.5 mA
=================================================

What changed
------------

Cm and CN were set so that the dominant closed-loop pair is maximally flat at tt and 0.5 mA,
read as Q of T / (1 + T) from the loop bench. Cm went from 3.5 to 7.8 pF (a 72 um square MIM)
and CN from 0.29 to 0.10 pF (8 um). The loop bench reads Q = 0.72 at tt, 1.8 V and 0.5 mA, against
0.89 for the first cut. The NCC lags by 18 to 41 deg at the crossing, so any CN raises Q, and Cm
lowers it only slowly (7.8 pF with CN at 0.29 pF still gave 0.82).

Figure
------

The ratio was 1.04 against 1.3: 1.84 MHz with NCG and 1.77 MHz without CN at a comparison Cm of
17.7 pF. At equal Cm (7.8 pF) the comparison design crossed at 1.77 MHz with 63.2 deg, a ratio of
1.04. The phase margin with NCG was 65.5 deg.

Run
---

``signoff sim signoff/ldo.toml ncg_gain --corner tt``, schematic, before stage 1 was re-biased.

Why it misses
-------------

A flat pair needs about 65 deg of margin, where the bound of the analysis, 1/sin^2(PM), is 1.2
even with full cancellation. The NCC's lag at the crossing leaves too little CN for a flat pair
to cancel more than a sixth of the gate capacitance, so the ratio stays near 1.
