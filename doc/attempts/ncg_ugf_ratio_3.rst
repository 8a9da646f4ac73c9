UGF ratio, attempt 3: more CN, less Cm on transistors
=====================================================

What changed
------------

CN was raised from 0.29 to 0.43 pF and Cm cut from 3.5 to 2.8 pF, the best point of the model
scan of attempt 2, on a copy of the project.

Figure
------

The ratio was 1.20 against 1.3 (2.15 MHz with NCG, 1.79 MHz without CN). The phase margin fell to
50.1 deg at ff_hot and 0.5 mA, and to 43.5 deg with the NCC input held. The change was not kept.

Run
---

``signoff sim signoff/ldo.toml ncg_gain --corner tt`` and the loop bench at tt, ss_cold and
ff_hot, schematic, on a copy of the project.

Why it misses
-------------

This agrees with the analysis of the loop: with Cm from VOUT to n1 the lower root of the inner
pair is gm2 gm_pass / (C G_gate), independent of the gate capacitance, and even full
cancellation bounds the ratio by about 1/sin^2(PM), 1.25 at the 63 deg of a flat pair.
