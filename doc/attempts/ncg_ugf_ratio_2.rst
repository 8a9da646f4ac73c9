UGF ratio, attempt 2: model scan of CN and the gate pull-up
===========================================================

What changed
------------

No circuit change. The small-signal nodal model of that time, on the gm/ID tables, was
swept over CN from 0.15 to 0.6 pF and over a gate pull-up of 8 or 16 bias units. For each point
Cm was set for 55 deg of phase margin at ff_hot, and the comparison design without CN was set to
the same margin.

Figure
------

The ratio rose with CN to 1.17 at 0.6 pF and no further. Larger CN was refused by the NCC's
local-loop margin at ff_hot.

Run
---

Model only (the gm/ID-table model, then scripts/sizing.py, on the tables of ``make gmid``); no
transistor run. That model has since been merged into model/ldo_model.py, which takes its
parameters from block simulations instead, so this scan cannot be rerun as it was.

Why it misses
-------------

The crossing stays at the output pole. The ratio comes only from the extra Cm that the
comparison design needs to recover the gate pole's phase, and that extra Cm barely moves its UGF.
