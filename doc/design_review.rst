Design review
=============

The plan was reviewed before any circuit, by reading and hand calculation, and fixed. A second
reading of the fixed plan found five more cases. The first-cut circuit then added two findings of
its own, and a reading of the changed plan eight more. The tables up to "Review of the changed
plan" give their status on the first-cut schematic. The first cut was then read as at a design
review (DR11 to DR20), and the second pass that answers it was read twice more by reviewers who
saw only the specification and the changed plan (S1 to S2, P1). The status of those rows comes
from the full ``signoff run signoff/ldo.toml`` of the second pass, in which every bench that uses
ldo_core simulates its extraction. Rows that fail stand in the pending list.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - DR1
     - Stage 1 with an NMOS mirror capped n1 near VREF + Vsg while the stage-2 PMOS is referenced
       to VIN, so stage 2 could not span 0.5 to 5 mA at the line and corner extremes.
     - high
     - Stage 1 folded into NMOS cascodes with a PMOS mirror to VIN. n1 follows VIN.
     - accuracy prints n1 and the Vsd of the stage-1 output device; project row stage1_headroom
       (at least 150 mV at 1.62 and 1.98 V, 0.5 and 5 mA, every corner). Passes, 726 mV at worst.
   * - DR2
     - A 6 dB NCC margin read as mid-band K CN/(C_gate + CN) capped the cancellation, and the
       gate pole nested inside Cm lifts the UGF slowly, so the 1.3 ratio looked out of reach.
     - high
     - Local margin taken as the return ratio at its 0 deg crossing, 3 dB at K's maximum.
     - ncg_gain (command bench, Cm searched for equal margin) and ncc_loop at the same CN;
       ncc_gain_margin at every corner, both VIN, 10 samples. ncc_gain_margin passes, 8.4 dB
       at worst; the ratio fails at 1.16.
   * - DR3
     - The AC-coupled NCC input, released with en_bias, was driven out of range by the soft-start
       swing of the gate, and CN then loads the gate as a positive capacitance.
     - high
     - Third latch en_ncg releases the input hold a few counts before PG. The loop must be
       stable with the input held.
     - wake prints the NCC input's distance from its bias at the PG edge; project row
       phase_margin_held (at least 30 deg, 0.5 and 5 mA, every corner); load_step prints the
       overshoot and ringing of the 5 to 0.5 mA release. phase_margin_held passes, 47.2 deg at
       worst. The NCC input is up to 95 mV off its bias at the PG edge (ss_cold, 5 mA), because
       the gate is still settling when en_ncg releases it. The release overshoots by up to
       230 mV.
   * - DR4
     - K = gm R_triode tracked nothing, so K spread from about 1.45 to 2.8 over corners and VIN.
     - high
     - The NCC's own constant-gm bias uses triode PMOS replicas of its load, with the same gate
       drive, as its resistor.
     - ncc_gain_margin at every corner, both VIN, with mismatch; phase_margin at ff_hot 1.62 V
       and ss_cold 1.98 V. Both pass: 55.0 deg and 8.4 dB at worst.
   * - DR5
     - The on/off state lived in the core domain, so a core reset or a VCORE loss dropped the
       retention supply, and cross-coupled shifters came up at random when VIN rose first.
     - high
     - VIN-domain set/reset latches that hold with both inputs low and power up reset. RST_N
       drives neither set nor reset.
     - whole, project row retention_through_core_reset (VOUT at least 1176 mV through an RST_N
       pulse at 5 mA and a VCORE loss with RST_N low on return); vin_ramp, project rows
       power_up_enables_off and power_up_current (10 samples). All pass: 1195 mV at worst, no
       enable set, 6.8 nA at worst.
   * - DR6
     - The pole table did not close (about 23 deg at ff_hot), and a 1.5 MHz UGF was impossible
       with the output pole set by stage 2 at 0.5 mA.
     - high
     - A phase budget instead, with a fixed pull-up at the gate raising A2 and the output pole.
     - phase_margin at all 24 points. Passes, 55.0 deg at worst.
   * - DR7
     - The divider tap's 146 kOhm and the EA input gate added 10 to 17 deg of lag at 1 MHz, hidden
       when the loop is broken at the feedback gate.
     - medium
     - Feed-forward MIM across the upper leg; loop gain by Tian's method at VOUT.
     - loop (Tian's method at the pass drain, tap load kept), against the pole table of the
       first cut's gm/ID-table model: 2.0 against 2.13 MHz and 58 against 61 deg at tt, 0.5 mA.
       The model bench now holds the loop model, which includes the tap's load and C_ff, to the
       transistors: 1.65 against 1.63 MHz and 58.6 against 59.6 deg (tt, 0.5 mA, extracted core,
       ``signoff sim signoff/ldo.toml model``).
   * - DR8
     - The soft minimum of VREF and the ramp left VFB low, and the ramp is slower at ss_cold, so
       PG on a fixed count rose while VOUT was still low.
     - medium
     - The ramp runs to the rail, is sized at ss_cold, and PG moves to count 36.
     - wake prints VOUT at the PG edge; project row pg_after_regulation (PG time less the time of
       entering 2 %, at least 0, every corner). Passes, 0.18 us at worst (ss_cold), after the
       stage-1 wake boost and PG at edge 39.
   * - DR9
     - At the UGF the budget allowed at ss_cold the droop dI/(2 pi UGF C) was close to 200 mV.
     - medium
     - Undershoot budgeted at ss_cold through the output-pole lift.
     - load_step at ss_cold, both VIN. Passes, 35.3 mV at worst over all corners.
   * - DR10
     - About 580 runs follow from the limits, 480 of them for output_error; as settled transients
       they would take most of CI's time.
     - medium
     - The accuracy deck is an .op with the enables held by their inputs.
     - CI's recorded wall time; the .op gives 1200.187 mV and a settled transient 1200.187 mV
       at tt (design notes).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - R1
     - After RST_N release the synchroniser reads 0 for two clocks while EN is high. Acting on
       that as EN low resets the latches and the domain loses 1.2 V in about 2.4 us at 0.5 mA.
     - high
     - The sequencer drives neither set nor reset until EN has passed the synchroniser after a
       reset, then acts on its level.
     - seq_ls (latch levels through an RST_N pulse and a VCORE loss); whole, project row
       retention_through_core_reset. Both pass.
   * - R2
     - The AC-coupled NCC input had no DC path once released, so a load change or leakage moved
       it out of range for good.
     - high
     - A permanent path from the NCC input to its bias: one NMOS whose gate drive is copied from
       a diode carrying 15 nA, about 2 MOhm at every corner.
     - ncc_settle, project row ncc_input_settled (at most 10 mV from the bias 190 us after a
       0.5 to 5 mA change, every corner). Passes, 0.03 mV at worst, with the current-biased path.
   * - R3
     - The NCC's own constant-gm loop has a zero-current state and had no start-up or test.
     - high
     - A start-up device and weak kick in ldo_ncc.
     - bias_start ramps both loops from zero current with no operating point and prints the
       slower one (bias_startup). Passes, 0.60 us at worst.
   * - R4
     - With the NCC input held, CN adds to the gate capacitance and the loop was predicted to
       oscillate from soft start to count 30 at 0.5 mA.
     - high
     - Cm sized so that the held loop keeps its margin; no switched extra Miller capacitor in
       the first cut. Stage 1 runs at three times its current while the input is held.
     - phase_margin_held at 0.5 and 5 mA, every corner; wake_overshoot_light (0.5 mA wake, every
       corner). phase_margin_held passes (47.2 deg at worst); wake_overshoot_light fails by
       1 mV at ff_hot (25.0 mV), from the end of the wake boost.
   * - R5
     - With the gate pole nested in the Cm loop, a gain of two at 3 dB NCC margin predicts a UGF
       ratio of 1.23 at best.
     - high
     - Not changed in the first cut. The comparison design is built and searched in ncg_gain.
     - ncg_gain (ncg_ugf_ratio, at least 1.3, tt). Fails, 1.16.

Findings of the first-cut circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - C1
     - A triode PMOS load with its gate at VSS needs its source at VIN, so it cannot load a PMOS
       pair whose outputs sit below 1 V.
     - medium
     - The NCC pair is NMOS, with the triode PMOS loads from VIN that the plan's DR4 assumes.
     - ncc_loop, ncc_gain_margin. Passes, 8.4 dB at worst.
   * - C2
     - The level shifter's low side has no pull-down while both inputs are low, so at 85 C it
       floats up on leakage and the enables come up part-way.
     - high
     - Cross-coupled NMOS added to the latch.
     - vin_ramp, power_up_enables_off and power_up_current. Both pass. The same ramp also found
       n1 floating low with stage 1 off, so stage 2 pulled the gate down (0.67 mA at ff_hot); a
       PMOS now holds n1 at VIN while en_bias is low.

Review of the changed plan
--------------------------

The plan changed while the first circuit was built: an NMOS pair in the NCC, a current-biased DC
path at the NCC input, a stage-1 boost while the NCC input is held, en_ncg at edge 34 and PG at
edge 39, a power-down hold on n1, keepers in the latches, and a longer transient operating point
in the benches. A reviewer who had no part in the design read only the specification, the plan
and these changes, and worked cases by hand. Its findings, and what the benches then showed:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - N1
     - At ss_cold the 15 nA source of the NCC input path runs out of headroom, so after a
       release from 5 to 0.5 mA the input, pushed above its bias, comes back only slowly, and
       the NCC gives no negative capacitance meanwhile.
     - high
     - None yet. The loop stays stable in that state (phase_margin_held).
     - ncc_settle now also releases the load back to 0.5 mA and prints the time back to 10 mV:
       61 us at tt, 158 us at ss_cold, 42 us at ff_hot. ncc_input_settled passes (0.26 mV at
       worst 190 us after the release). The finding partly holds: recovery is slow, not lost.
   * - N2
     - The NCC's own beta multiplier was taken to have no start-up.
     - high
     - Already in ldo_ncc: a weak pull-up kicks the PMOS diode until the NMOS mirror conducts.
     - bias_start ramps both loops from zero current with no operating point; the NCC loop
       starts in 0.12 to 0.15 us at tt. bias_startup passes. Does not hold.
   * - N3
     - The wake boost raises gm1 while CN loads the gate as a positive capacitance, so the held
       loop could lose margin during every wake (about 27 deg estimated at ff_hot).
     - medium
     - End the boost earlier, or boost Cm with it.
     - The loop bench with ncg=0 holds en_ncg low, so the boost is on: phase_margin_held passes,
       47.2 deg at worst (ff_hot, 0.5 mA). Does not hold.
   * - N4
     - The NCC pair is linear only to about 40 mV, and its input path restores one way slowly,
       so a second load step soon after the first would meet no NCG.
     - medium
     - Degenerate the pair, make the path symmetric.
     - load_step now repeats the 0.5 to 1 mA step 3 us after the return to 0.5 mA and prints
       repeat_undershoot_mv: 32.8 to 35.2 mV, within 0.8 mV of the first step at every corner.
       Does not hold at these steps.
   * - N5
     - The set NMOS of a level shifter may not overpower the strong PMOS at ss, -20 C, VIN 1.98 V
       and VCORE 1.08 V.
     - medium
     - Size the set device at that crossing.
     - seq_ls at both VIN and every corner; project row latch_write (en_ncg set within 4.5 us
       of EN). Passes, 4.2 us at every point. Does not hold.
   * - N6
     - The NCC tail sits near 0.1 to 0.17 V, so it may leave saturation at ss_cold and K drift.
     - low
     - More overdrive at vcm.
     - ncc_gain_margin at every corner, both VIN, 10 samples: 8.4 dB at worst. Open as a
       matter of K's spread, not of function.
   * - N7
     - The stage-1 mirror devices are 4 um2 against the plan's 40 um2.
     - low
     - Mirror w=10u l=4u with the stage-2 PMOS scaled to match.
     - Tried: it cost 6 deg of phase margin and broke 8 of 20 operating points, so it was taken
       out (design notes). output_error is open at -2.49 % (3 sigma).
   * - N8
     - The UGF was estimated as beta gm1 / (2 pi Cm), about 0.6 MHz, which would put the input
       high-pass close to it and the undershoot near 130 mV.
     - low
     - Correct the figure.
     - The UGF sits at the output pole instead: 2.0 MHz in the loop bench and 2.13 MHz in the
       sizing model at tt and 0.5 mA, and the undershoot is 35 mV. Does not hold.

Review of the first cut
-----------------------

The first cut was read as at a design review (netlists, benches, configuration, figures), run at
corners outside its rows, and studied with a nodal model of six loop arrangements. Figures in the
last column are from the full run of the second pass (extracted core) unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - DR11
     - ncg_ugf_ratio 1.16. With Cm from VOUT to n1 the crossing sits at the lower root of the
       inner pair, which does not depend on the gate capacitance, so the ratio is bounded by
       about 1/sin^2(PM) even with full cancellation.
     - high
     - The first cut's loop is kept, the pair is set flat at 0.5 mA (Q 0.72 on the schematic),
       and each attempt is recorded.
     - ncg_gain prints the ratio (0.964), the comparison Cm (4.12 pF against 4.71 pF) and the
       ratio at equal Cm (0.961); ``make model`` prints the bound (1.37 at the model's 58.6 deg at
       tt and 0.5 mA on the extracted core; the first cut's gm/ID-table model gave 1.27 at 62.5 deg);
       doc/attempts holds four attempts. The NCG side is the extracted core and the comparison
       core is schematic, which costs the ratio about 0.07 (1.03 with both schematic). Out of
       reach, listed.
   * - DR12
     - output_error -2.49 % at 3 sigma: triode folding sinks and a pair in strong inversion at
       85 C.
     - high
     - Pair in weak inversion (w=40u l=2u, 1.5 uA tail), sinks saturated (w=3u l=8u) with their
       own bias diode, cascode bias raised, mirror w=4u l=3u.
     - output_error, 20 samples, every corner: -0.81 % at worst (ss_cold, 85 C, 1.62 V, 5 mA).
       Passes.
   * - DR13
     - The headroom row read VIN - n1 and passed while the sinks and tails were in triode.
     - high
     - The row reads Vds - Vdsat of the tail, sinks, cascodes, mirror output, stage-2 sink and
       NCC tail, boost on and off.
     - stage1_headroom (headroom bench, schematic copy of the core): 61.8 mV at worst, at the
       NCC tail, ff_hot, 1.62 V. The NCC tail first read 7 to 33 mV; its mirror was widened and
       its input bias raised. The pass device's margin is printed beside it (as low as 6.9 mV at
       ff_hot, 1.62 V, 5 mA). Passes.
   * - DR14
     - Full-range steps leave 1.08 to 1.32 V, and the ringing window started after the event.
     - high
     - Ringing measured from the release edge; full-step extremes printed at every corner; the
       large-error pull-down stays on after the wake. A transient assist comes later.
     - load_step prints 981 to 1003 mV on the 0.5 to 5 mA step and 1428 to 1456 mV on its release
       (all corners, both VIN), and release ringing of 0.001 to 4.7 mV. The assist is listed
       (transient_assist).
   * - DR15
     - NCC gain 1.5 at 3 MHz with 30 deg of lag; its currents disagreed with their comments.
     - medium
     - Currents measured and the comments brought to them; three load units for a gain of two;
       wider tail mirror.
     - ncc_loop prints the NCC's gain and phase at the main loop's UGF: 1.39 to 2.41 and -14 to
       -32 deg at 0.5 mA over corners and 10 samples. ncc_gain_margin 17.4 dB at worst. Passes.
   * - DR16
     - With the boost on the triode sinks cost stage-1 gain, and the wake overshot 25 mV at 0.5 mA.
     - medium
     - DR12's headroom with the boost on; boost cascodes in parallel.
     - wake_overshoot_light: 8.4 mV at worst (ff_hot). Passes.
   * - DR17
     - The main bias started only from a kick; a dead bias printed no accuracy figure.
     - medium
     - A weak continuous start-up (0.16 to 0.31 uA); the accuracy deck prints 100 % for a dead
       bias.
     - vin_dip rows: VOUT back within 2 % 20 us after the dip and 0.39 uA of bias at worst.
       The 1 us dip to 1.0 V does not collapse the bias, so bias_start also shorts vbn for 1 us
       with en high: the bias revives in 0.54 us at tt (schematic), and stays dead without the
       continuous start-up. Passes.
   * - DR18
     - PG is a timer, also with VIN absent.
     - medium
     - A power-good qualified by VOUT comes after the specification's rows.
     - Listed (pg_vout_qualified).
   * - DR19
     - A search that stops at its bracket end gives a false ratio.
     - medium
     - The bracket is 0.87 to 21.6 pF, a match at either end fails the bench, and the ratio at
       equal Cm is printed.
     - ncg_gain and its tests (tests/test_search.py). Passes; the match is at 4.12 pF.
   * - DR20
     - The model fault halved the load's resistance but was said to double K.
     - low
     - The fault halves the resistance, K falls to about 1, and a model figure holds K.
     - The model's K row, model_ncc_gain (1.6 to 2.4), and its [[fault]]
       ncc_triode_halved: K reads 0.87 to 0.92 with the fault at every corner and both loads
       (``signoff run signoff/ldo.toml --only =spec --items=model_ncc_gain`` on a patched copy)
       against 1.91 to 2.06 without it.

Review of the second pass
-------------------------

The second pass changed the plan: stage 1 re-biased with its own sink bias, boost cascodes, a
large-error pull-down and an n1 preset in the wake boost, a continuous start-up in the bias, a
three-unit NCC load with a wider tail mirror, Cm of 4.7 pF and CN of 0.1 pF, and the drawn core.
A reviewer who had no part in it read only the specification, the plan and these changes, and
ran trial decks on the schematic. A second such reviewer then read the pull-down made permanent
and the preset's power-down hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - S1
     - The boost input is high in power-down too, so the preset's switches were on while pb
       floated, and XMPC conducted from n1 to VSS: 424 nA at ss, -20 C, 1.62 V from reset and
       8.9 uA just after a power-down that followed a wake. The powerdown row is judged only at
       ff_hot, where it read 5.8 nA.
     - high
     - XMPBU pulls pb to VIN while en is low.
     - Project rows powerdown_current_ends (from reset, -20 and 85 C, both VIN, every corner):
       6.1 nA at worst; powerdown_current_after_wake (powerdown_wake bench): 10.0 nA at worst.
       Passes.
   * - S2
     - At ss_cold the NCC input hold does not hold: the gate's soft-start swing through CC drags
       vcm down (0.90 to 0.16 V), and the input is still 88 mV off its bias at PG at 5 mA. The loop
       is not hurt (79.9 against 80.5 deg with the offset forced).
     - low
     - Stiffen vcm (a capacitor or a follower) and give the hold a switch that conducts at
       mid-rail at 1.62 V, -20 C.
     - Project row ncc_input_at_pg (at most 20 mV at the PG edge, 5 mA, every corner). The hold
       switches are four times wider and the input bias diode gets four times the current.
       Before: 108 mV at ss_cold. After: 7.0 mV at ss_cold and 6.5 mV at ff_hot
       (``signoff sim signoff/ldo.toml wake``, extracted core). Passes.
   * - P1
     - The comment above the large-error pull-down still said it acted only with the boost.
     - low
     - Comment corrected.
     - None needed.

Cases that the reviewers worked and that did not fail: the pull-down's threshold under
mismatch (20 samples at ss_cold: it turns on at 24.6 mV mean, 5.7 mV sigma, 16.6 mV at least, at
the feedback node, so it stays idle in regulation to about 4 sigma); the loop with the pull-down
partly on (undershoot of a small step unchanged, a 1.75 mV bounce); full steps and releases with
the pull-down (time below 1.176 V from 3.46 to 1.44 us at ss_cold); VIN dips; the end of the boost
at en_ncg (a 4 mV dip at ss_cold); the NCC input path in triode at ss_cold (140 us back, as
measured); quiescent current (24 uA by hand, 24.2 uA in the run).

Review of the signed-off design
-------------------------------

The design of the third pass was read as at a design review and run outside its rows: its
netlists and operating points, the gate's travel on load steps, mode changes through the
sequencer, the loop's crossings, the sequencer's reset in Icarus, and the drawn core's placement,
wiring and extraction. A reviewer who had no part in the plan then read the plan for the work
beyond the specification (DR26 to DR30), and a power-up with VIN arriving after EN was run
(DR31). No limit was eased. DR27 to DR31 belong to the window power-good, the trimmed output and
the light load range, which are not built yet; their rows give the fix that the plan takes and
say so. The status of the other rows comes from the full ``signoff run`` named in each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - DR21
     - Stage 2 does not slew the gate within a 50 ns load edge. The gate took 115 to 220 ns to
       cover 90 % of its travel on 0.5 to 5 mA and back, and a true full step reached 0.886 V,
       its release 1.489 V, above 1.32 V for up to 2.8 us.
     - high
     - The transient assist (ldo_assist, inside ldo_core): VOUT's slope through two sense MIMs,
       class B with a dead band, pulling n1 and kicking the gate.
     - Project rows full_step_low, full_step_high, gate_travel_step and gate_travel_release,
       every corner and both VIN, on the extracted core (full ``signoff run signoff/ldo.toml``
       of commit c507799): the full step stays at 1097.0 mV or above and its release at
       1288.8 mV or below, and the gate reaches 90 % of its travel 49.0 to 53.5 ns after the
       edge's start, so stage 2 with the assist slews the gate within the edge. Met. The
       planted fault assist_blind (both sense MIMs on VSS) is caught by full_step_low.
   * - DR22
     - load_step's full step started from 1 mA, since the repeat step never returned to 0.5 mA.
     - medium
     - The programme returns to 0.5 mA 10 us before the full step, and the bench prints the
       gate's 90 % times.
     - load_step. Without the assist the true full step reached 925 mV and 1457 mV at tt,
       1.62 V, with the gate at 90 % after 121 and 209 ns (``signoff sim signoff/ldo.toml
       load_step``, extracted core of the third pass). Done.
   * - DR23
     - RST_N was released asynchronously. A flip-flop that missed its recovery window let armed
       rise while en_sync still read 0, and reset_bias pulsed with EN high.
     - high
     - RST_N resets two flip-flops of its own, whose output resets the rest, so every other
       flip-flop leaves reset on one edge.
     - seq_bench with releases 2 ps before an edge and one flip-flop held for one more edge; it
       fails if a latch reset is high while EN has been high for three edges. 0 failures in
       71,211 checks; the old RTL, on cases of its own timing with the same late releases, gives
       45 failures. Planted fault
       reset_unsynchronised (the synchroniser removed), caught by sequencer_bench. The routed
       sequencer keeps 98.9 ns of setup and 0.108 ns of hold slack. (``signoff run signoff/ldo.toml`` of commit c507799.)
   * - DR24
     - The loop bench checked VOUT but not the NCC input before its .ac. pb floated whenever the
       boost was off with EN high.
     - low
     - The loop bench refuses an NCC input more than 10 mV off its bias, as ncc_loop does. XMPBO
       pulls pb to VIN while the boost is off.
     - loop prints ncc_in_dev_mv and stops above 10 mV (0.009 to 0.015 mV at tt, extracted).
       headroom prints pb_below_vin_mv (under 0.001 mV) and XMPC's current (about 1 pA at most)
       with the boost off, and stops if pb is more than 50 mV from VIN; without XMPBO pb sat
       113.9 mV above VIN at 27 C and 136.8 mV below it at 85 C (tt, schematic copy). Done.
   * - DR25
     - The drawn core's wiring: n1 and d1 beside nets that switch at the end of the boost, vfb
       beside vref, the stage-1 mirror ABAB, the NCC's ratioed devices apart, the MIM top plates
       open above, single 0.3 um supplies, and an automatic track assignment.
     - medium
     - Redrawn with tracks and trunks in the floor plan's order, VSS shields between quiet and
       switching nets, the mirror ABBA, the NCC triode replica and load interleaved with dummies,
       XMP2 split about XMP1, VSS TopMetal2 over every MIM, 2 um supplies with via arrays, Cm's
       top plate on the spine side. vfb's wire load outside the core (6.4 fF) comes from the
       extraction's 0.21 fF/um over a 30 um run.
     - ``layout/wiring.py`` on the extractions before and after: coupling to switching and
       reference nets from 39.8 to 6.0 fF on n1, 20.1 to 0.6 fF on d1, 42.9 to 1.8 fF on vfb,
       0.5 to 0.2 fF on the NCC input (README, Layout). ``signoff run signoff/ldo_core.toml``:
       SIGNOFF PASS. The extracted rows of ldo.toml: every one met in the same run.
   * - DR26
     - An assist that injects current into the gate alone lasts only while it flows, and a
       class-AB assist biased at 1 uA moves the crossing.
     - high
     - The assist pulls n1, where Cm holds the state, and kicks the gate; class B with a dead
       band of half a unit above its sense bias, released with en_ncg.
     - phase_margin 57.0 deg at worst (57.9 before the assist and the redraw), Q printed by the
       loop bench, phase_margin_held 35.7 deg, ncc_gain_margin 19.4 dB, output_error
       -0.96 % at 3 sigma, noise 124.5 uVrms, ground current 22.4 uA (goal 25 uA), and the
       0.5 to 1 mA undershoot 47.2 mV (row undershoot_with_assist, no worse than 54.1 mV), all
       from the same run. The 25 mV goal of that step is missed (stretch row undershoot_goal,
       attempts in the design notes). Met apart from the goal.
   * - DR27
     - In LP the blocks left unscaled already take the 5 uA, and the NCC input hold turns on the
       wake boost.
     - high
     - A line-by-line LP budget with the bias scaled, the assist and boost off, and an LP hold of
       its own.
     - Later work (the light load range), not built; listed in signoff/pending.
   * - DR28
     - Turning the NCC off in LP moves its input by about 0.9 V and kicks the gate through CC.
     - high
     - The NCC input moves at most about 50 mV across an LP change.
     - Later work (the light load range), not built; listed in signoff/pending.
   * - DR29
     - A core reset with EN high would rewrite TRIM from a register that may reset to 0000.
     - medium
     - Two's-complement code, TRIM written as held levels only on a wake from off, read back from
       the en_bias latch.
     - Later work (the trimmed output), not built; listed in signoff/pending.
   * - DR30
     - VIN and VOUT straps sized only for electromigration drop 10 to 20 mV at 5 mA.
     - medium
     - Straps for under 5 mV in all; the divider Kelvin-connected to the VOUT pin.
     - Later work (the drawn macro), not built; listed in signoff/pending.
   * - DR31
     - With VCORE up and EN high before VIN arrives, VOUT peaks at 1.47 V (tt) and 1.67 V
       (ff_hot), and the timer raises PG while it is there.
     - high
     - A VIN under-voltage lock-out holds the soft start and the gate until VIN is valid, and
       ldo_seq counts its wake only once it reads that back; PG from the window comparator.
     - Later work (the window power-good), not built; listed in signoff/pending.

Review of the load-train repair
-------------------------------

The ratchet under load trains (DR32, from the review of the assist's landing) was mended by
coupling the assist's n1 outputs through a capacitor. A reviewer who had no part in it then read
only the specification and the changed plan, worked cases by hand and ran trial decks of its own
on the kit with n1 held by a source (L1 to L4). The status column comes from the full
``signoff run signoff/ldo.toml`` of commit 6f45c75 in a clean clone (extracted core) unless it
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and status
   * - DR32
     - Load trains inside 0.5 to 5 mA ratchet VOUT up to 1926 mV, because the assist's n1 outputs
       leave net charge on n1 at every edge.
     - high
     - The n1 outputs drive k, coupled to n1 through XCK.
     - load_train_mean. Met.
   * - L1
     - With k returned to the gate from power-up, k lags the gate through the soft start and
       XCK passes the difference into n1 (by hand 32 to 83 mV high at 5 us, ss_cold, 5 mA).
     - high
     - k floats through the wake and rides on n1, held at the gate only while EN is low.
     - wake_time 3.34 us, wake_overshoot_light 20.1 mV, pg_after_regulation 0.39 us,
       phase_margin_held 35.5 deg. Met.
   * - L2
     - The charge lent to n1 returns as k relaxes. By hand, a second droop of 60 to 90 mV about
       1 us after a 0.5 to 1 mA edge, and VOUT held high after releases.
     - high
     - None in this step. The full steps show it, inside 1.08 to 1.32 V. A level-driven pull
       of n1 would buy the settling back.
     - load_step prints VOUT from 0.5 to 5 us after the full step, 1135.0 to 1154.2 mV, and
       after its release, 1228.3 to 1264.7 mV. retention_through_core_reset, whose window starts 3 us after a
       full step, reads 1184.9 mV (at least 1176). The 0.5 to 1 mA undershoot rows stay met
       (45.6 to 47.7 mV), since the first dip remains the lowest point. Open.
   * - L3
     - The row averages 20 to 30 us into the train, while k takes a few microseconds to reach
       its periodic level (by hand 25 to 50 mV off over the first five periods at 1 MHz).
     - medium
     - None. The row stays as specified, and the start is printed.
     - load_train prints the mean over the first 4 us: 1171.7 to 1239.3 mV, outside 2 % at
       the fastest trains. Open.
   * - L4
     - The transmission gate's conduction varies from 13 nA to 1.3 uA at 0.3 V over corners,
       weakest with the gate near 0.8 V at ss_cold, 1.62 V.
     - low
     - None needed for the rows. The PMOS's body is VIN.
     - load_train_mean 1200.0 to 1201.8 mV at all 36 points, phase_margin 56.5 deg,
       ncc_gain_margin 18.3 dB, model_ugf_error 4.0 %. Met.
   * - L5
     - Found in the full run, not by the reviewer. Below the corner of XCK and the transmission
       gate, XCK stands across the non-inverting stage 2: the loop's phase comes within 2.8 deg
       of -180 at 47 kHz with 44 dB of gain (ff_hot, 0.5 mA, 1.98 V), and the comparison core of
       ncg_gain has a right-half-plane pole with Cm under about 1 pF.
     - medium
     - None in this step beyond ncg_gain's bracket, which starts at 2.0 pF. Returning k to a node
       quiet at those frequencies would remove it.
     - phase_margin 56.5 deg at the crossing (met); ncg_ugf_ratio measured again (0.935 at tt,
       out of reach as before). Open.

Cases that the reviewer worked and that did not fail:

- the plan's charge arithmetic
- the net current into n1 over 20 to 30 us of a train, under 0.2 nA in 15 trial cases
- k's range in trains, 6 mV to 1.39 V
- the DC output error and the quiescent current, since no DC path is added
- the transmission gate's noise, about 14 uVrms by hand
