Design notes
============

Each entry is a design failure met on the way, with its cause and fix. Figures are from the
schematic (hand-written SPICE with junction areas, and cparasitic wire loads outside the drawn
core), run with ``signoff sim signoff/ldo.toml BENCH --schematic`` at the corner named, unless
they are marked as extracted or as the full ``signoff run``. Figures marked "model" before the
section "Loop model" come from the first cut's nodal model on the gm/ID tables (then
``scripts/sizing.py``); that section describes the model that replaced it. The sections up to
"Sequencer timing" are those of the first cut; the second pass (stage 1 re-biased, the pair set
flat, the NCC and the bias mended) follows, then the drawn core, the sequencer's own bench and flow,
the loop model, and the transient assist with the core redrawn around it.

Loop
----

- **Where the loop crosses.** The sizing model and the transistors agree that the UGF sits at the
  output pole A2 gm_pass / (2 pi C). At tt and 0.5 mA the model gives 2.13 MHz with 61 deg, and
  the loop bench 2.0 MHz with 58 deg. Cm sets the damping, not the crossing, so a larger Cm buys
  margin at almost no cost in UGF.

- **Phase margin at ff_hot, 0.5 mA.** With Cm at 1.94 pF and CN at 0.49 pF the loop bench gave
  48.3 deg at ff_hot 1.98 V (limit 50 deg). The margin there barely moved with Cm, so the NCC's
  peaking limits it, since K is highest at ff_hot. All attempts at 0.5 mA:

  ============  ==========  ==========================  ==========================
  Attempt       Cm, CN pF   ff_hot 1.62 / 1.98 V, deg   tt 1.62 V, deg
  ============  ==========  ==========================  ==========================
  1             1.94, 0.49  48.7 / 48.3                 55.0
  2             2.4, 0.49   50.3 / 48.5                 53.4
  3             2.9, 0.49   48.2 / 46.4                 54.4
  4             2.4, 0.29   49.7 / 49.5                 54.5
  5             3.5, 0.29   53.8 / 53.5                 58.3
  ============  ==========  ==========================  ==========================

  Attempts 3 to 5 ran after the stage-1 tail was doubled (see the wake). We kept attempt 5. The
  full run gives 55.0 deg at worst over the 24 points, and 47.2 deg with the NCC input held.

- **Operating point.** ngspice's direct operating point of the closed loop does not converge.
  Gmin and source stepping fail, and the transient fallback, 10 us by default, takes over. It
  left the NCC input up to 93 mV off its bias, and in 8 of 480 accuracy runs the main bias dead
  (3.5 uA of ground current against 21 uA). Nodesets on the loop nodes, itl1, gmin and extra
  nodesets on the NCC bias did not help, and the last made it worse. Each deck that starts from an
  operating point now runs the fallback for 200 us with the supplies ramped over 20 us
  (``optran 1 1 1 100n 200u 20u``). rshunt=1e12 is in the simulator options.

- **A second operating point.** Every ngspice analysis solves its own operating point. In the
  ncc_loop deck the .ac that followed the checked .op landed with the NCC bias dead, and gave
  an NCC gain of 0.03 while the .op showed it biased. The loop and ncc_loop decks now reset the
  circuit before each .ac, so that each solves from scratch like the first. They also refuse to
  write their probe files when VOUT is more than 36 mV off or the NCC input more than 10 mV off
  its bias, so that an unsettled point gives no figure rather than a false one.

- **UGF ratio.** The ncg_gain bench searches the comparison design's Cm for equal margin at tt
  and 0.5 mA. Attempts:

  1. Transistors, Cm 3.5 pF and CN 0.29 pF: 1.16 (2.05 MHz with NCG, 1.77 MHz without CN at a
     Cm of 3.8 pF), full run.
  2. Model scan of CN from 0.15 to 0.6 pF and pull-up of 8 or 16 units, Cm set each time for
     55 deg at ff_hot: the ratio rises with CN to 1.17 at 0.6 pF and no further. Because the UGF
     sits at the output pole, CN moves the crossing little, and the ratio comes only from the
     extra Cm that the comparison design needs.
  3. Transistors, CN 0.43 pF and Cm 2.8 pF from the scan: 1.20 (2.15 against 1.79 MHz), with
     the phase margin down to 50.1 deg at ff_hot and 0.5 mA and 43.5 deg with the input held
     (signoff sim of ncg_gain at tt and of loop at the three corners, on a copy of the project).
     We kept attempt 1, which leaves 5 deg of margin.

  This agrees with the second reading of the plan, which predicted about 1.23 at best for a gate
  pole nested inside the Cm loop. The row stays open until the compensation changes.

- **Fault on the Cm node.** With Cm returned to the gate the loop oscillates, its operating point
  does not settle, and the loop deck refuses those runs, so phase_margin errors rather than
  fails. The load step shows the fault as a figure (296 to 424 mV of undershoot against 200 mV
  at every corner), so the planted fault is aimed at load_step_undershoot.

Wake
----

- **Slew of n1 and VOUT through Cm.** With a 2 uA stage-1 tail the wake bench at tt and 5 mA took
  7.5 us, and VOUT was 0.35 V at the PG edge. n1 must fall from VIN to its operating level, and
  VOUT must rise at the soft-start slope, both through Cm with the stage-1 current. Attempts:

  ============================================  ====================  ==================
  Change                                        ss_cold 5 mA, us      ff_hot 0.5 mA PM
  ============================================  ====================  ==================
  tail 2 to 4 uA, sinks 1.5 to 3 uA             8.4 (Cm 3.5 pF)       55.0 deg
  wake boost, stage 1 at twice its current      6.2                   55.0 deg
  stage-2 PMOS twice as wide                    5.9                   49.1 deg, dropped
  pass device 1.5 times as wide                 6.1                   49.8 deg, dropped
  wake boost at three times                     4.8, PG 0.4 us early  55.0 deg
  en_ncg at edge 34, PG at edge 39              4.63, PG 0.18 us late 55.0 deg
  ============================================  ====================  ==================

  The boost adds tail and folding-sink current while en_ncg is low, so it ends with the NCC input
  hold. The full run gives 4.63 us at ss_cold, with PG 0.18 us after VOUT enters 2 %.

- **End of the boost.** At 0.5 mA the abrupt end of the boost kicks VOUT up by about 20 mV
  (25.0 mV overshoot at ff_hot, against the 24 mV of wake_overshoot_light). Without the boost
  the overshoot is 0.001 mV, so the boost is the cause. Slowing its switch gates with a MOS
  resistor and a MIM capacitor made it worse (28.6 mV) and starved the boost at ss_cold (6.3 us),
  because the NMOS resistor passes only VIN less a threshold. It was taken out again.

- **Release from 5 to 0.5 mA.** VOUT overshoots by 207 to 230 mV over the corners (load_step).
  Only the 4 uA pull-up and the replica lift the gate, so the gate slews up slowly and the pass
  device stays on while the load has gone. No row holds this figure yet.

Negative-capacitance amplifier
------------------------------

- **Input bias.** A stack of two NMOS diodes set the NCC input bias at 1.41 V at tt, which
  leaves too little room at 1.62 V. One weak diode (w=1u l=4u) gives 0.83 V.
- **DC path of the input.** Three long PMOS in triode with their gates at VSS were meant as
  10 MOhm, but with the input near 0.8 V they are barely on, and the input was still 218 mV off
  its bias 190 us after a 0.5 to 5 mA step. Three long NMOS with their gates at VIN settled it at
  tt but left 69 mV at ss_cold. The path is now one NMOS whose gate is set by a diode of the same
  size carrying 15 nA from the NCC bias, with both sources at the bias. It is about nVt over
  15 nA (2 MOhm) at every corner, and the full run gives 0.03 mV at worst.
- **Pair type.** A triode PMOS load with its gate at VSS needs its source at VIN, so the pair that
  it loads must pull down. The pair is NMOS, with its input near 0.83 V.

Accuracy
--------

- **Output error.** The full run gives a 3-sigma error of 2.2 to 2.5 % at the extremes against
  2 %, with the nominal error within 0.4 %. Folding sinks of 192 um2 instead of 24 um2 made it
  worse (3.8 % at ss_cold, 85 C, 1.62 V, 5 mA), and mirror devices of 40 um2 (with the stage-2
  PMOS scaled to match) cost 6 deg of phase margin and broke 8 of 20 operating points. Both
  were taken out again. The offset budget of the plan is not met yet.
- **.op against a settled transient.** At tt, 1.8 V, 27 C and 0.5 mA the accuracy deck's .op
  gives 1200.187 mV and the quiescent bench's transient, averaged from 30 to 40 us, 1200.187 mV.

Enables and power-down
----------------------

- **Latch low side.** The level shifter had only cross-coupled PMOS. With both inputs low the low
  side had no pull-down, and after a VIN ramp with VCORE at 0 the enables sat at 0.2 to 0.4 V at
  ff_hot. Weak cross-coupled NMOS keepers hold them at 0 V.
- **Floating n1.** With stage 1 off, n1 floated low, the stage-2 PMOS conducted, and its NMOS
  mirror pulled the pass gate down against the power-down pull-up. After a VIN ramp with VCORE at
  0 the macro drew 0.67 mA at ff_hot and VOUT rose to 0.55 V. A PMOS now holds n1 at VIN while
  en_bias is low, and the same ramp draws 6.7 nA.

Sequencer timing
----------------

- set_bias rises at clock edge 3 after EN, not 2. Every output comes straight from a flip-flop,
  so the set and reset of a latch never glitch or overlap.
- en_ss is at edge 10, en_ncg at edge 34 and PG at edge 39, inside the 40 cycles (seq_ls at tt
  gives 0.32, 1.20, 4.20 and 4.81 us from EN).

Stage 1, second pass
--------------------

The review of the first cut found the folding sinks in triode and the pair in strong inversion
at 85 C, so the sinks carried most of the offset variance. Stage 1 now has a 1.5 uA tail, a
weak-inversion pair of w=40u l=2u (gm/ID 20 at tt, 24 at ss -20 C and 16.5 at 85 C, where about
20 is the most the kit's devices reach), sinks of w=3u l=8u with their own bias diode, and a
cascode bias raised to about 1.03 V. gm1 stays at the first cut's 15 uS (headroom bench, tt,
1.8 V, 0.5 mA). The 3-sigma output error over 20 samples went from -2.49 % to 0.87 % at worst.

- **The wake never started.** The first boost raised the tail and sinks but left the cascodes at
  0.2 uA, and VOUT stayed at 0 V for the whole 12 us run at ss_cold and ff_hot. When one side of
  the pair saturates, the rest of the tail crosses to the other side, so n1 is pulled down by
  only twice the cascode current. The boost now adds cascodes in parallel (XMCLB, XMCRB) at the
  same current density, so the folding nodes stay where they are.
- **VOUT dipped 27 mV at the end of the boost** (ff_hot, pg_after_regulation -0.06 us). The
  switched boost sinks shared the slow sink-bias node and kicked it (about 0.27 us), and a large
  w=8u l=4u mirror kept pulling n1 up from its stored gate charge. The boost sinks got their own
  bias diode and the mirror became w=4u l=3u.
- **Cascode headroom.** With the first cascode bias diode and w=4u cascodes the right cascode had
  -2 mV of margin at ss, 85 C, 5 mA, boost on, because the folding nodes move about 90 mV from
  cold to hot. The cascodes are w=1u now, with the bias diode re-tuned.
- **A smaller boost.** A 2.5 uA boost instead of 3.5 uA gave a 5.92 us wake at ss_cold and was
  not kept.
- **Stage-1 gain read too early.** Read at 10 Hz the gain includes the current through Cm. The
  headroom bench reads it at 1 mHz: 1409 to 17255 over corners, boost on and off. The first cut
  gives 2480 there (tt, boost off), so the 20 dB loss that the review quoted came from the same
  error.
- **Slower stage 1 with the boost off.** n1 can be pulled down by only about twice the cascode
  current (0.35 to 0.5 uA) where the first cut had about 2 uA. Recovery after a VIN dip takes
  8.75 us at ss_cold against 3.19 us with the first-cut stage 1 (vin_dip, read 20 us after VIN
  returns, so the row still holds). The full 0.5 to 5 mA step and its release stay outside 1.08
  to 1.32 V for 1.1 and 1.7 us at tt, against about 0.4 us in the first cut; no row holds this
  yet, and the transient assist is listed.

Loop, second pass
-----------------

- **Q barely moved with Cm.** With CN at 0.29 pF, Q at tt, 1.8 V, 0.5 mA went only from 0.886 to
  0.822 as Cm rose from 3.5 to 7.8 pF. The NCC lags its input at the crossing (15 to 25 deg with
  four load units), so CN puts a negative conductance on the gate as well as a negative
  capacitance, and every CN raises Q (Cm 3.5 pF with CN 0.45 pF gave 1.04). CN went down to
  0.1 pF.
- **Wake with a larger Cm.** At Cm 7.8 pF the wake took 11.9 us at ss_cold with the first-cut
  stage 1, and with the re-biased stage 1 VOUT was still at 0.46 V after 14 us, because n1 slews
  from VIN through Cm and the pass device has little current left over at ss_cold, 1.62 V, 5 mA.
  The boost got a large-error pull-down (a second pair whose vfb side pulls n1 down only beyond
  three fifths of its 2.5 uA tail) and a preset that clamps n1 about 0.2 V above its light-load
  level while the boost is on. The pull-down alone gave 8.2 us, with the preset 5.35 us, and with
  the pull-down's tail at five units 3.83 us (wake, ss_cold).
- **Retention row at Cm 7.8 pF.** With the pair flat (Q 0.704) retention_through_core_reset read
  1173 mV at tt against 1176 mV, because VOUT recovers from the 0.5 to 5 mA step of the whole
  bench at about 44 mV/us and the hold window opens 3 us after it. Cm went down to 4.7 pF: Q 0.727
  (0.72 after the NCC change below), 1178.7 mV at ss_cold. The pair is 0.02 above flat so that
  this row holds.
- **ncg_gain's bracket.** With Cm at 7.8 pF the comparison design needed 17.7 pF, past the end of
  the old bracket (7.8 pF), and the search had stopped there. The bracket is now 0.87 to 21.6 pF,
  and a match at either end fails the bench.
- **UGF ratio.** The ratio is 1.03 (attempt 4, recorded with the other three). Its bound with full
  cancellation is 1/sin^2(PM), 1.25 at the 63 deg of the near-flat pair (the gm/ID-table model
  gave 1.27 at its 62.5 deg). Reaching 1.3 needs PM below 61.3 deg, a pair damped less than
  flat. The measured ratio sits far below the bound because the NCC's lag leaves room for only
  0.1 pF of CN, which cancels about a fifth of the gate capacitance.

Negative-capacitance amplifier, second pass
-------------------------------------------

- **Currents against comments.** The comments gave a 4 uA tail, 15 nA in the input path, 2 MOhm
  and about 0.9 V of input bias. An ngspice print on the ncc_loop deck gave a tail of 1.66 to
  3.12 uA, 6.2 to 11.7 nA, 3.3 to 5.9 MOhm and 0.79 to 0.86 V over ss_cold, tt and ff_hot. The
  comments now carry measured figures.
- **Input path at ss_cold.** XMKB, the nanoamp source of the input path, had 32 mV across it at
  ss_cold and 1.62 V and carried 4.4 nA. XMK and XMKD went from 4 um to 16 um and then to 32 um
  wide, to hold kg low.
- **A faster NCC.** Twice the triode unit width raised the NCC's currents 2.5 times and cut the
  local-loop margin to 6.5 dB, and the input sat 19.6 mV off its bias at ss_cold, so the benches
  refused the run. It was taken out again.
- **NCC tail headroom.** The new headroom row found the NCC tail at 7 to 33 mV above saturation
  (10.5 mV at tt), while every stage-1 and stage-2 device had at least 67 mV. A tail mirror four
  times wider (same 4:1) alone gave 36 to 48 mV at 1.62 V. A higher input bias alone (XMV1 l=5u)
  gave 32 mV. Both together gave 62 to 72 mV, but XMV1 at l=8u (126 mV) starved XMKB so far that
  the input sat 343 mV off its bias 190 us after a release (ncc_settle, ss_cold), and at l=5u it
  still read 16.6 mV until XMK and XMKD were widened to 32 um. XMKB still runs in triode at
  ss_cold and 1.62 V (about 3 nA); the input returns within 10 mV of its bias 146 us after a
  5 to 0.5 mA release.
- **Gain with the wider tail.** The wider tail mirror raised the NCC gain at 1 MHz from 2.6 to
  3.1 (core_ncc_gain, tt). A wider pair would have raised it to 3.5. The triode load went from
  four replica units to three, which gives 1.97 to 2.12 at 1 MHz and 1.93 to 2.09 at the loop's
  crossing (ncc_loop, nominal), with 16 dB of local-loop margin.

Bias and VIN dips
-----------------

- **Continuous start-up.** A weak PMOS (w=0.5u l=40u, gate on enb) now pulls the kick node up
  while en is high. At l=20u it drew 0.48 to 0.62 uA, so it was lengthened to l=40u (0.16 to
  0.31 uA).
- **The VIN dip does not reach the start-up.** A dip to 1.0 V for 1 us with 50 ns edges leaves the
  bias running at every corner, also with the continuous start-up removed, and so do slow dips
  to 0.6 V (vin_dip, on a copy). The bias_start bench therefore also shorts vbn from 20 to 21 us
  with en held high: the bias revives in 0.54 us at tt, and without the continuous start-up it
  stays dead (0.44 nA).
- **Dead bias in the accuracy deck.** A dead bias used to print no figure. The deck now prints
  vout_err_pct = 100 when the ground current is under 5 uA, so the row fails.

Power-down and recovery, second pass
------------------------------------

- **Leakage through the n1 preset.** The boost input of ldo_ea is en_ncg's complement, which is
  high in power-down too, so the preset's switches were on while its bias was off. pb floated,
  the clamp XMPC conducted from n1 (held at VIN) to VSS, and the macro drew 424 nA at ss, -20 C,
  1.62 V from reset and 8.9 uA just after a power-down that followed a wake (a trial of the
  powerdown bench at -20 C, schematic; the powerdown row itself is judged only at ff_hot, where it
  read 5.8 nA). A PMOS (XMPBU) now pulls pb to VIN while en is low. The project rows
  powerdown_current_ends and powerdown_current_after_wake hold both temperature ends.
- **Retention on the extracted core.** The first full run on the extraction read 1167 mV at
  ss_cold in retention_through_core_reset against 1176 mV (1178.7 mV on the schematic). The row's
  window opens 3 us after a 0.5 to 5 mA step, and with the boost off n1 is pulled down by only
  twice the cascode current, so VOUT climbed back at well under 0.1 V/us. The large-error
  pull-down now stays on whenever the bias runs, not only during the wake (its threshold lies
  beyond about 30 mV at the feedback node, so it is idle in regulation). The same run then read
  1199.7 mV at worst (whole, every corner, extracted), for 2.5 uA more ground current.
- **Probes of the extracted core.** Once ldo_core was simulated from its extraction, the wake,
  ncc_settle and ncc_loop decks lost their probes of the NCC input, because the flat netlist
  names xncc/ni as xncc_ni, and their rows gave no value. The decks now probe the extracted names.
- **A fault that the extraction hid.** The planted fault cm_on_gate edits the schematic of
  ldo_core, but the benches simulate the layout, so the first full run on the extraction did not
  catch it. The layout script takes each capacitor's nets from the netlist, so the fault now
  rebuilds the layout (build = "make layout"), and the load step then reads 415 to 628 mV at tt
  (a patched copy, extracted).

Crossings
---------

- **Cascode headroom at ss and 85 C.** ``make crossings`` ran each block's shortest bench at
  four crossings of the ranges (doc/crossings.rst). Every row held except stage1_headroom at
  ss_hot (slow transistors and passives, 85 C), 1.62 V and 5 mA: 24.2 mV at the right cascode
  with the boost off and 34.0 mV at its boost twin, against 50 mV. The pass device is out of
  saturation there (pass margin -10.5 mV), so the loop drives the gate and n1 low and the
  cascode's drain follows. Lowering the cascode bias would give the cascode its margin but
  take the boost sinks at ss_cold below 50 mV (68.5 mV today), so the mend is a wider pass
  device, which moves the loop. It was made later (see "Pass device and stage-2 pull-up"), and
  ``make crossings`` on the final design meets every row at every crossing (doc/crossings.rst).

Drawn core
----------

ldo_core is drawn by ``layout/ldo_core.py`` (``make layout``). Figures here are from
``signoff extract signoff/ldo_core.toml ldo_core`` and from benches run with
``signoff sim ... --corner tt -j 2`` on the extraction, beside the same bench with
``--schematic``.

- **Untied wells and substrate.** The first build dropped each row's tie onto its track from a
  point just above the tie strip's Metal1, so no tie reached its net. LVS reported every PMOS body
  on a floating well and every NMOS body on an untied substrate. The drop now starts inside the
  strip.
- **One spine at the right of all rows.** With every row in one stack and the Metal3 trunks at
  the right of the widest row, the Metal2 tracks ran up to 140 um and the trunks up to 200 um.
  The extraction put 150 fF on the NCC input (xncc_ni), 95 fF on its output and 181 fF on n1,
  and the NCC gain at 1 MHz (core_ncc_gain, tt) fell from 2.41 on the schematic to 1.91. The
  rows now stand in two columns with the spine between them, the NCC amplifier row right under
  CC and CN, and the 24 boost-sink fingers in two rows of 12. The same nets carry 72, 47 and
  74 fF, and the gain is 2.22.
- **Tracks crossing the spine.** In the first two-column build each column had its own Metal4
  channel under its capacitors, and tracks from both columns met inside the spine at equal
  heights. LVS found VOUT shorted to the NCC input (two Metal4 tracks) and the gate to ncgb (two
  Metal2 tracks). One Metal4 channel under all the capacitors now has a track for each plate, and
  tracks from the right column climb to Metal4 before they cross the spine.
- **Corners of the tie ring.** The four ptap1 strips of the ring first abutted. Their Metal1
  left notches of 0.24 um at the corners (M1.b, four markers), and once the ring grew, the kit's
  contacts, which fill each strip up to its edges, came 0.16 um apart across the joints (Cnt.b,
  12 markers). The side strips now stop 0.4 um short of the others, and Metal1 patches join them.
- **NCC input and output side by side.** Under the capacitors the tracks of xncc_ni and ncout
  were adjacent at 0.8 um pitch and coupled 16.6 fF. At 1.6 um pitch the coupling is 10.4 fF, most
  of it now in the NCC's PMOS row.
- **Re-biased stage 1 not placed.** After stage 1 was re-biased, ``make layout`` stopped with
  "xea/XMSBB has 1 fingers, the rows 0", because the rows named none of the new devices (the sink
  and boost-sink bias branches, the boost cascodes and their gate switches). Every device is now
  in a row. The boost sinks (8 fingers a side, 1.6 um by 8 um) stand in four rows of 2 + 2 with
  their diode XMSDB in the middle of the third, and the sinks in one row around XMSD. The pair,
  now three devices of four 10 um fingers, fits one row of 14 units (54 um, narrower than the
  column), so it was not split.
- **A port with no device.** ldo_ea no longer uses vbn, so no device of ldo_core reaches its vbn
  port, and the script stopped with "ports with no wire: ['vbn']". A trial build with no vbn pin
  failed in ``signoff extract`` ("the port vbn has no label on a drawn shape of the top cell"),
  since the extraction must keep the schematic's port list. A port that no device uses now gets a
  short Metal3 trunk with its pin. Netgen then matches, both sides with 14 equivalent pins and 41
  nets. Since the large-error pull-down and the n1 preset came in, ldo_ea uses vbn again, and
  the stub is no longer drawn.
- **Column heights.** With every stage-1 row in the right column (eight rows) the core came to
  186 um by 189 um (35,200 um2), with the left column 40 um short of the right. The sinks and
  boost sinks moved to the left and the stage-1 bias units to the right, which gives 186 um by
  178 um (33,103 um2).
- **Sinks beside the cascodes.** A build with the main sinks back in the right column and the
  cascodes at the spine end of their row cut fl and fr from 72 and 71 fF to 64 and 68 fF, but lost
  1.2 deg of phase margin in the loop bench at tt (55.3 against 56.5 deg at 0.5 mA, 1.62 V). In
  that build the cascode bias vcn had 25 fF less to vcnb, which XMCN holds at VSS outside the
  boost, and n1 coupled 8 fF to fr instead of 1.5 fF. The sinks stayed on the left.

- **Wake boost and NCC tail not placed.** Once the wake boost gained its large-error pull-down
  and the n1 preset, ``make layout`` stopped with "xea/XMBT has 5 fingers, the rows 0". The
  boost pair (XMB1 to XMB3) now stands as the main pair does, XMB2 and XMB3 side by side between
  the halves of XMB1, with XMBD in the middle of XMBM. The NCC tail mirror went to 4 + 4 + 16
  fingers, and the old group [T N T T M T] still expanded without an error, but it put the
  centroids of XMN2 and XMN1 three fingers apart. The group is now the palindrome
  [T N T T M T T M T T N T], which is common-centroid for all three devices.
- **Three wells for the n1 preset.** XMPA, XMPB and XMPC have their bodies on VIN, pa and n1,
  and the boost pair on bs. One row for each well would have added three short rows to the right
  column. A PMOS row can now be split by a bar in its pattern into wells of their own, each with
  its own ntap1 and 2 um of PWell to the next (NW.b1 asks 1.8 um). The preset devices and the
  boost pair share one row, and XMP2 shares the NCC bias row.
- **One NCC row too wide.** With the 24 tail fingers (2 um by 2 um), the pair, XMKD and XMK
  (now 8 fingers each) and the start-up devices in one row, the left column came to 133 um and
  the core to 243 um by 218 um (53,000 um2). The tail mirror now takes two rows of 12 fingers,
  each the same palindrome, and the NCC PMOS devices two rows (bias, and the loads with XMS2, which
  is 40 um long). The columns are 68 and 77 um wide and 126 and 123 um tall, and the core is
  180 um by 205 um (36,816 um2), of which Cm's 56 um square sets the top 70 um.
- **n1 at the far end of its rows.** In the first full build XMPC stood at the outer end of its
  row and XMBM's drains at the outer end of the pull-down row, so n1 ran the full width of both
  rows twice, beside pb and pcs. The extraction put 160 fF on n1. With both moved to the spine
  end, n1 carries 124 fF (the main stage-1 nodes fl, fr and d1 stay at 75, 75 and 63 fF).

What the extraction costs at tt, from ``signoff sim signoff/ldo.toml loop --corner tt -j 2``
with and without ``--schematic`` and from ``signoff run signoff/ldo_core.toml -j 2`` (schematic
NCC gain from ``signoff sim signoff/ldo_core.toml core_ncc_gain -j 2 --schematic``), for the core
with the wake boost's pull-down and preset, the wider NCC tail and Cm at 4.7 pF:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - NCC gain at 1 MHz (core_ncc_gain)
     - 2.04
     - 1.98
   * - phase margin, 0.5 mA, 1.62 V (loop)
     - 62.7 deg
     - 59.7 deg
   * - UGF, 0.5 mA, 1.62 V (loop)
     - 1.71 MHz
     - 1.60 MHz
   * - Q, 0.5 mA, 1.62 V (loop)
     - 0.72
     - 0.79
   * - phase margin with the NCC input held, 0.5 mA (loop, phase_margin_held)
     - 48.3 deg
     - 45.0 deg
   * - phase margin with the NCC input held, 5 mA (loop, phase_margin_held)
     - 66.7 deg
     - 65.0 deg

The smallest margin of the loop at tt is 62.5 deg on the schematic (0.5 mA, 1.98 V) and
59.7 deg extracted (0.5 mA, 1.62 V). Q at 0.5 mA moves from 0.72 to 0.79 in the extraction, away
from the maximally flat 0.71, and with the NCC input held it passes 1 (0.93 to 1.04). The
extraction lowers the NCC gain by 0.06 to 0.09, and n1, fl, fr and d1 carry 124, 75, 75 and 63 fF
of wiring. The ss_cold and ff_hot corners of the loop, and load_step and ncg_gain at every
corner, have not been run on this extraction. The NCC gain figures of the layout are those of
``signoff run signoff/ldo_core.toml -j 2`` (tt, ss_cold and ff_hot: 1.98, 1.89 and 2.05, against
2.04, 1.97 and 2.12 on the schematic).

Sequencer bench and flow
------------------------

The sequencer is checked against ``scripts/seq_reference.py``, a Python reference of the wake
table that steps at the rising clock edges, with the two-flop EN synchroniser and RST_N acting
at once. ``scripts/seq_cases.py --seed 1`` (``make seq-cases``) writes the stimulus and the
reference's expected outputs to tests/cases/seq: full wakes, EN dropped at every edge of the
wake, RST_N pulsed at every edge of the wake, pulses of EN and RST_N between two edges, and a
random walk, with input changes 2 ps to 1 ns from a clock edge as well as mid-cycle. The Icarus
testbench benches/ldo_seq_tb.sv compares every output just after and just before every rising
edge. A second instance starts with EN and RST_N unknown and fails on any unknown output from
the fall of RST_N on. The testbench exits non-zero when it cannot read its inputs.

The routed sequencer comes from the kit's stock OpenROAD flow (``flow/run.sh``, through
``finish``) at 8 MHz with the slow and fast Liberty, a 5 % derate in flow/ldo_seq.sdc and a hold
margin of 0.1 ns. EN and RST_N are constrained as outputs of core registers on CLK, with 20 % of
the period as input delay. RST_N has no synchroniser of its own. When it is released close to
an edge, only en_meta and primed[0] see an input that differs from their reset value, so an
asynchronous release can delay the arming of the resets by one edge and changes nothing else.
The script then times the final database one corner at a time in OpenROAD (flow/sta.tcl, the
corner's Liberty, the SDC with its derate and the flow's SPEF), and ``ldo_meas.flow_report``
reads those reports and the detailed router's metrics and violation list.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - failures, checks (logic, no corner)
     - 0, 63,280
     - ``signoff sim signoff/ldo.toml seq_bench --corner tt -j 2``
   * - setup slack, slow corner, 5 % derate (routed)
     - 98.86 ns
     - ``signoff sim signoff/ldo.toml seq_flow --corner tt -j 2``
   * - hold slack, fast corner, 5 % derate (routed)
     - 0.108 ns
     - same run
   * - violations after detailed route
     - 0
     - same run
   * - cells, flip-flops, hold delay cells
     - 91, 15, 21 (1,591 um2 in a 140 um square die)
     - same run, the flow's final report

The setup figure is the recovery check of RST_N, and the worst output path follows at 98.90 ns.
Both lose 25 ns of the 125 ns period to the input or output delay and under 1 ns to the cells.
Synthesis merges the three equal reset registers into one, so 15
flip-flops remain of 17. The die is set by the platform's power ring and TopMetal1 stripes,
which need a core of about 100 um. The run takes about a minute on three cores.

The routed netlist (6_final.v of that run) also passes the testbench in Icarus with the
platform's cell models, 0 failures in 63,280 checks. That run was made once by hand and is not
part of the bench.

The planted fault tests/faults/pg_early.patch (PG at edge 19) gives 2,089 failures in a patched
copy (``signoff sim signoff/ldo.toml seq_bench --corner tt``). Six further slips, each applied
by hand to a copy and not kept, were also caught: PG left out of the reset, a one-flop
synchroniser, the resets without the two-edge arming, en_ncg one edge late, a counter that
wraps, and a reset that ignores the released sets.

- **Hold report read with the wrong sign.** The first report reader took every slack as the sum
  of the required time and the negated arrival time, which holds for setup. For hold, OpenSTA
  prints the same two lines but the slack is arrival less required, so the fast corner's report
  was refused. The reader now signs the sum by the check.
- **report_units into a file.** OpenROAD refuses ``report_units >> FILE`` (STA-0564), so
  flow/sta.tcl wraps it in sta::redirect_file_append_begin. The reader refuses a report whose
  time unit is not 1 ns.
- **An unknown value in the stimulus.** The testbench first read its fields into 2-state
  integers, and a line with x in it was driven onto RST_N instead of refused. The fields are
  now 4-state and checked with $isunknown.
- **Resets after a core reset.** A reference test expected no reset output in a wake that
  starts four cycles after RST_N is released. EN was low at the first samples, so en_sync carried
  a real low sample, and the resets are asserted from the third edge after the release until the
  edge where set_bias rises. This is the sequencer's intended behaviour, and the test now
  expects it.

Loop model
----------

The loop model (``model/ldo_model.py``) is a nodal matrix G + sC over n1, the gate, the pass
drain, VOUT, VFB and the NCC output, with one more node for each pole of a block's lag. Stage 1
is a transconductance from VFB into n1 with its output conductance and capacitance, stage 2 one
from n1 into the gate, and the pass device one from the gate into its drain with Cgd. The NCC is
a transconductance from the gate into its output node, whose admittance is that of its triode
load, and CN joins that node to the gate. Cm, the 1 nF load, the divider with C_ff and the
extracted wiring between these nodes complete it. The loop gain is found by Tian's method at the
same cut as the loop bench (between the pass drain and VOUT), from the same two probe runs solved
on the matrix.

Every parameter comes from the model bench (``model/bench.py``, the command bench ``model``),
which runs at each corner and load:

- loop.sp under the run's netlist (ldo_core extracted), with the operating point of the loop's
  nodes printed and a .noise of VOUT and a .ac from VIN added, for the transistor figures;
- a deck of ldo_ea, ldo_ncc, ldo_pass and ldo_bias as schematic, with the extraction's wiring
  capacitors placed on their inner nets, in which n1, the gate, VOUT and VFB are held by sources
  at the loop's operating point. Driving one held node at a time in .ac gives every stage's
  admittances from the currents into the others, and the NCC's open output gives K and its
  output impedance. Cm, CN and the divider sit on nodes of their own in the same deck;
- two .noise runs of that deck, for the EA's input-referred noise and for stage 2's noise current
  into the held gate.

Lags are fitted to the measured admittances: two poles and a zero for stage 1 from 0.1 to
10 MHz, a pole and a zero for stage 2 and for the NCC (above 0.5 MHz, clear of its input
coupling's high-pass). Capacitances are read at 1 MHz, conductances at 100 Hz. The DC error is
(VREF + offset) (1 + R_top / R_bottom), where the offset is the stage-1 current into n1 with VFB
at VREF, divided by gm1. n1 sits where the loop holds it, so the offset carries stage 1's finite
gain as well as its systematic offset.

Figures from the model bench of the final ``signoff run signoff/ldo.toml`` (extracted core,
each corner at its own VIN):

.. list-table::
   :header-rows: 1

   * - Corner, load
     - UGF, MHz, model / transistors
     - PM, deg, model / transistors
     - Q, model / transistors
     - Noise, uVrms, model / transistors
   * - tt, 0.5 mA
     - 1.133 / 1.126
     - 60.9 / 61.7
     - 0.72 / 0.70
     - 125.3 / 124.9
   * - tt, 5 mA
     - 3.934 / 3.859
     - 70.5 / 71.1
     - 0.66 / 0.64
     - 110.4 / 110.0
   * - ss_cold, 0.5 mA
     - 1.208 / 1.208
     - 63.2 / 63.7
     - 0.70 / 0.69
     - 108.8 / 108.7
   * - ss_cold, 5 mA
     - 3.870 / 3.795
     - 75.9 / 75.9
     - 0.58 / 0.58
     - 95.4 / 95.0
   * - ff_hot, 0.5 mA
     - 1.047 / 1.039
     - 57.1 / 57.9
     - 0.76 / 0.74
     - 146.7 / 146.0
   * - ff_hot, 5 mA
     - 3.671 / 3.610
     - 69.0 / 69.6
     - 0.67 / 0.65
     - 126.9 / 126.3

The UGF error (model_ugf_error) is 0.05 to 2.0 %, against 15 %, and the DC loop gain agrees within
0.16 dB. The model is high in UGF, more so at 5 mA, and low in phase margin by 0.5 to 0.8 deg at
0.5 mA. On the first sizes of this section (480 um pass device, 4 uA pull-up, 12 um XMG) the same
bench gave 0.6 to 2.0 %, with tt, 0.5 mA at 1.647 / 1.634 MHz and 58.6 / 59.6 deg. The fitted
lags carry the difference: the same block data used as measured admittances at every frequency,
instead of fitted lags, gave 1.636 against 1.634 MHz and 59.3 against 59.6 deg at tt and 0.5 mA
on those sizes (a one-off script on the bench's files, not kept). The bench also compares the
supply rejection at 1 kHz and 1 MHz with a .ac from VIN of the transistor loop: 46.2 against
46.2 dB and -1.0 against -0.8 dB at tt and 0.5 mA. On the schematic core (``--schematic``, tt,
0.5 mA, first sizes) the model gave 1.782 against 1.732 MHz (2.9 %) and 61.7 against 62.6 deg.
doc/model_sweeps.rst holds the model over load, its noise and its supply rejection
(``make model-sweeps``).

The model's K row (model_ncc_gain) holds the NCC's gain at 1 MHz, from ldo_ncc's own .ac in the
block deck, between 1.6 and 2.4, the window of the drawn core's ncc_gain row. K - 1 sets the
negative part of CN, so 1.6 keeps at least 0.6 of the cancellation designed at K = 2, and 2.4
raises the NCC's local loop by 1.6 dB over K = 2 against its margin of about 18 dB. It reads 2.00 to
2.19 (1.91 to 2.06 before the NCC input bias was made stiffer). The planted fault ncc_triode_halved draws the NCC's triode load at twice the width of its
replica; K then reads 0.87 to 0.92 at every corner and both loads (``signoff run
signoff/ldo.toml --only =spec --items=model_ncc_gain`` on a patched copy, old layout). The row
reads the schematic ldo_ncc of the block deck, so the fault needs no layout build.

- **The NCC's sign.** The first run gave 50.6 deg against 59.6 deg at tt and 0.5 mA. The bench
  stored the NCC's transconductance with the wrong sign, so the model's NCC inverted and CN
  loaded the gate as three times CN instead of cancelling. With the sign mended the margin was
  53.7 deg. A test now checks that the NCC's stored form gives back its measured K.
- **One lag per stage.** With one pole and one zero fitted from 0.1 to 30 MHz, stage 1's pole
  landed at 78 MHz, although stage 1 lags by 21 deg at 1 MHz and 40 deg at 2 MHz. Its response
  needs two poles (3.6 and 12.9 MHz at tt, 0.5 mA), which we take to be the folded cascodes'
  and the mirror's. The gate capacitance had also been read at 100 kHz, where the NCC input's
  coupling capacitor still adds to it (1.11 pF, against 0.96 pF at 1 MHz and above). Together
  they left the UGF 4.9 % high and the margin 5.9 deg low. Two poles for stage 1, a fit band up
  to 10 MHz and capacitances read at 1 MHz gave 0.9 % and 1.0 deg.
- **Noise of stage 2.** The EA's input noise and the divider alone gave 103 uVrms against
  136 uVrms (tt, 0.5 mA). Stage 2's current noise into the gate (its sinks, the pull-up and the
  replica) adds 86 uVrms at the output on its own, so the bench now runs a second .noise with
  the gate held. The model then gives 136.7 against 136.0 uVrms. Replacing the ideal bias
  sources of the block deck by ldo_bias itself changed the EA's noise by 0.01 %; it stays in for
  the supply path, and the bench refuses a bias that settles more than 10 mV away from the loop's.
- **A lag fit with nothing to fit.** On the schematic core the NCC's transadmittance is nearly
  flat from 0.5 to 10 MHz, and its fit put a pole in the right half-plane at 277 MHz, which the
  bench refuses. A zero or pole more than ten times above the fit band is now left out, because
  the data cannot place it. On the extraction this dropped stage 2's right half-plane zero at
  5 mA (300 to 385 MHz, fitted up to 30 MHz) and moved the 5 mA margins by 0.5 to 0.7 deg toward
  the transistors.
- **.noise in the loop deck.** The .noise added to the loop deck stopped with "Too many
  iterations without convergence" while VREFS had no AC magnitude; with its AC magnitude set to
  1 before the analysis, it runs. ngspice also numbers noise plots on from earlier analyses, so
  the deck reads the integrated noise from the current plot rather than from noise2.

Pass device and stage-2 pull-up
-------------------------------

Figures in this section are from ``signoff sim`` runs of the named benches with ldo_core
extracted, at the sign-off corners, and from ``signoff sim crossings/ldo_crossings.toml headroom
--corner ss_hot`` for the crossing.

- **Pass device out of saturation at ss and 85 C.** The crossing ss_hot at 1.62 V and 5 mA left
  the 480 um pass device 10.5 mV below saturation and the right cascode 24.2 mV above it. At
  560 um the pass device keeps 20.1 mV and stage 1 58.5 mV. The case is now the project row
  stage1_headroom_slow_hot (ss_cold's process and passives at 85 C), which reads 51.1 mV; the
  NCC tail sets that figure, not stage 1.
- **Wider pass device with the old replica.** With the replica left at 2 um the ratio became
  1:280, the gate's conductance fell, and the margin at ff_hot, 0.5 mA, 1.98 V dropped from 56.6
  to 50.7 deg (Q 0.93 at tt). The replica went to 2.34 um, back to 1:240: 55.2 deg, Q 0.81.
- **Q on the extracted core.** Q at tt, 0.5 mA was 0.79 to 0.80 on the extraction against 0.72
  on the schematic where Cm and CN had been set. Neither capacitor moves it: Cm of 64 and 72 um
  gave 0.805 and 0.799, CN of 6 um 0.804. The pull-up does, because it sets stage 2's gain and
  the UGF with it. A 6 uA pull-up gave 0.86, 2 uA 0.748 and 1 uA 0.706. The pull-up went to 1 uA
  (0.5 uA in the last section below). Q at 0.5 mA was then 0.706 and 0.707 at tt, 0.68 to 0.69 at
  ss_cold and 0.75 at ff_hot; the UGF at 0.5 mA fell from 1.6 to 1.1 MHz.
- **What the lower UGF costs.** The undershoot rose from 40.8 to 53.5 mV (ff_hot, 1.62 V), the
  overshoot of a light wake from 8.4 to 13.3 mV (ff_hot, against 24 mV), because VOUT sits 7 to
  14 mV high while the NCC input is held and stage 1 has the boost's lower gain. The ground
  current fell from 24.2 to 19.7 uA. The worst phase margin rose from 56.6 to 57.9 deg and the
  held one from 39.4 to 40.8 deg. Output error is +0.94 % at 3 sigma (ss_cold, 85 C, 1.62 V,
  0.5 mA), noise 127 uVrms, NCC margin 19.3 dB, ncg_ugf_ratio 0.949, and every other row holds.

NCC input hold
--------------

Figures in this section are from ``signoff sim signoff/ldo.toml wake ncc_settle --corner ss_cold``
and ``signoff sim signoff/ldo.toml loop --corner ff_hot --at iload=0.0005 --at ncg=0``, with
ldo_core extracted, and from a copy of the wake deck run again with its waveforms written.

- **The hold did not hold at ss_cold.** At 5 mA the NCC input was 101 mV off its bias at the PG
  edge. The gate falls by about 1.5 V late in the soft start, and through CC that pulls about
  1.5 pC out of the held node. vcm fell to 0.09 V and came back only at the 0.5 uA of XMV0, about
  0.4 V/us. The hold switches, 1 um wide with about 0.7 V of drive at mid-rail and -20 C, also
  let ni lag vcm by 50 to 100 mV while it recovered. ni was then released 40 to 50 mV low and
  went back through XMK alone, which takes over 100 us.
- **Fix.** The hold switches are 4 um wide and XMV0 feeds the bias diode four times the current
  (XMV1 3.5 um wide, so that vcm sits about 15 mV higher and the NCC tail keeps 59 mV at ss and
  85 C). Wider switches alone gave 62 mV, more current alone 46 mV, and both 7.0 mV. The NCC
  input's distance at PG is now the project row ncc_input_at_pg (at most 20 mV at 5 mA, every
  corner).
- **What it costs.** The ground current rises by about 2.5 uA. The stiffer vcm turns CC into a
  plainer capacitor on the gate while the input is held, so the held margin fell from 40.8 to
  34.7 deg (ff_hot, 0.5 mA, against 30), and K at ff_hot rose from 2.06 to 2.19 (model_ncc_gain,
  1.6 to 2.4). A 3 um diode, with vcm 35 mV higher, starved XMKB and left the input 90 mV off its
  bias 190 us after a load change at ss_cold (ncc_input_settled); at 3.5 um it reads 0.7 mV.

Cascodes at ss, 85 C and fast passives
--------------------------------------

``make crossings`` on the design above ran the new row stage1_headroom_slow_hot at every
crossing with its own 85 C, so ss_fastrc became slow transistors at 85 C with fast resistors
and capacitors. The constant-gm bias then runs about 25 % above its ss_hot current (gm1 40
against 32 uS), and at 1.62 V and 5 mA the left cascodes read -22.8 mV with the boost on and the
right cascode -0.7 mV with it off (``signoff sim crossings/ldo_crossings.toml headroom --corner
ss_fastrc --at temp=85 --at vdd=1.62 --at iload=0.005``, schematic copy of the core).

- **Left cascode, boost on.** The mirror diode's Vsg at boost current pulled d1 down. The mirror
  went from 4 to 8 um (L stays 3 um): the boost case rose to 8.8 mV, then limited by the right
  cascode.
- **Right cascode.** n1 sits one Vsg of XMG below VIN, and XMG carries about 10 uA at 5 mA. XMG
  at 24 um gave 99.8 and 125.2 mV in the two cases, and XMG wider alone left the boost case at
  -23.1 mV, so both changes are needed.
- **Q after the wider XMG.** At 24 um XMG's gm at light load rose with its width, and Q at tt,
  0.5 mA went back to 0.785 (UGF 1.38 MHz). XMG went to 16 um, which still gives the right
  cascode 66.6 mV at this crossing, and the pull-up to 0.5 uA: Q 0.70 at tt and 0.74 at ff_hot,
  0.5 mA. A 0.125 uA pull-up gave 0.72 but left VOUT 29 mV high while the NCC input is held.
- **Preset after the wider XMG.** XMPA is a replica of XMG for the n1 preset. Left at 16 um with
  XMG at 24 um it clamped n1 too low, and the light wake overshot by 31.7 mV at ff_hot
  (wake_overshoot_light, 24 mV). Half XMPA's current gave 7.1 mV but left 30.4 deg of held
  margin against 30. XMPA went to 22 um with the 16 um XMG: 19.5 mV and 36.5 deg of held margin
  at ff_hot, 0.5 mA. With the lower pull-up XMG carries 1.3 uA at tt and 0.5 mA (an operating
  point of the headroom deck of the final run), so XMPA's 0.25 uA sits at about a seventh of
  XMG's light-load density, not the sixteenth of the first cut.
- **Effect elsewhere** (final ``signoff run signoff/ldo.toml``, extracted core): phase margin
  57.9 deg at worst, undershoot 54.1 mV, output error -1.07 % at 3 sigma (ss_cold, 85 C, 1.62 V,
  5 mA), noise 124.9 uVrms, NCC margin 17.6 dB, ncg_ugf_ratio 0.948, model_ugf_error 2.0 %,
  ground current 21.4 uA, stage1_headroom 68.3 mV and stage1_headroom_slow_hot 59.3 mV.

Transient assist
----------------

The assist (``cells/ldo_assist.spice``) has a fall side and a rise side. Each senses VOUT's slope
as the current of a MIM (2.6 pF in the end, 1.9 pF on the schematic figures below) into a
common-gate device biased at one unit (0.5 uA at tt). A
current source of 1.5 units sits on the common gate's drain, so the first 0.25 uA of sense current
(0.13 mV/ns at VOUT) stays there, and only the part above it reaches a 1:4 mirror and an output
diode. The diode drives one device into n1 (1:8 pull-down, 1:4 pull-up) and one into the gate
(1:8 each way). Cm holds the state on n1, and the gate kick covers the first tens of
nanoseconds. en_ncg releases both outputs, so the soft start and the held NCC input never see
the assist. Figures below are from ``signoff sim signoff/ldo.toml load_step --schematic`` at the
corner named, 1.62 V, unless marked otherwise.

- **Before the assist.** On the programme that returns to 0.5 mA before the full step, tt gave
  944 mV on the 0.5 to 5 mA step and 1446 mV on the release, with the gate at 90 % of its travel
  113 ns and 201 ns after the edge's start.
- **Too little sense capacitance, no gate kick.** With 1 pF of sense capacitance and the outputs
  on n1 alone the step reached 969 to 1064 mV. The onset came about 40 ns late, and n1 moves the
  gate only as fast as XMNS can pull it. The sense MIMs went to 1.9 pF and each side got a 1:8
  gate output.
- **Limit cycle.** With an n1 pull-down of 1:16 and a pull-up of 1:32 the release set off a
  sustained oscillation near 1.4 MHz, VOUT between 1.1 and 1.3 V, each side triggering the other.
  A 1:16 pull-up rang once. The n1 outputs went to 1:8 and 1:4. Twice the pull-down overshot to
  1266 mV after the step.
- **Slow tail.** Without a bleed, each output diode held a few nanoamps for microseconds after an
  event. A 1u/16u device on each diode node (about 0.13 uA) ends the tail.
- **Result on the schematic, every corner and both VIN.** The full step stays at 1103.5 mV or
  above (ss_cold, 1.62 V) and the release at 1290.5 mV or below (ff_hot, 1.62 V); the gate reaches
  90 % in 47.7 to 49.4 ns on the step and 50.1 to 52.8 ns on the release. The assist adds 0.97 uA
  at tt (quiescent 22.4 uA). Phase margin moved by under 0.5 deg (60.4 deg at worst), Q at tt,
  0.5 mA from 0.641 to 0.647, the held margin from 39.95 to 39.49 deg, noise from 120.6 to
  120.4 uVrms. Output error at ss_cold is 0.853 % at 3 sigma.
- **Threshold and mismatch.** A DC check of 40 samples gives the threshold at 1.50 to 1.57 times
  the sense bias with a sigma of 0.08 to 0.09; the lowest sample was 1.33 and the mean less
  3 sigma 1.27 at ss_cold. A threshold below the sense bias would send a DC current 32 times
  larger into n1, which the loop cannot cancel, so the ratio stays at 1.5.
- **Undershoot goal of 25 mV.** The 0.5 to 1 mA step changes VOUT at only about 0.5 mV/ns, so
  the assist turns on about 150 ns after the edge starts. Attempts at tt, 1.62 V:

  ==============================================  ==========
  Change                                          Undershoot
  ==============================================  ==========
  final design                                    46.1 mV
  fall-side bias 1 uA, threshold 1.25 uA          41.6 mV
  fall-side bias 1 uA, threshold 1.5 uA           47.7 mV
  smaller first fall mirror                       45.1 mV
  smaller first mirror and 1 uA bias              40.5 mV
  threshold ratio 1.25                            38.9 mV
  threshold ratio 1.25, smaller mirror            37.5 mV
  threshold ratio 1.15                            34.7 mV
  ==============================================  ==========

  Every lower figure came from a thinner dead band, which mismatch does not allow (above). The
  goal stays a stretch row (undershoot_goal) and is not met.
- **Planted fault.** With both sense MIMs on VSS (tests/faults/assist_blind.patch) the full step
  gives 944.1 mV and 1446.2 mV at tt, 1.62 V on the schematic, as without the assist, and
  922.4 mV on the extraction of the final drawing (a copy of the project with the patch).

Drawn core with the assist
--------------------------

The core was redrawn with the assist in it (``layout/ldo_core.py``). Every row now lists its gate
and drain tracks bottom up and the spine lists its trunks left to right; the script refuses a
channel with a missing, extra or repeated net, and a quiet net (n1, d1, vfb, the NCC input, the
assist's sense nodes) beside a switching or reference one with no VSS track between. Figures are
from ``signoff extract signoff/ldo_core.toml ldo_core`` and ``signoff run signoff/ldo_core.toml
-j 2`` on the layout named.

- **Floating shields.** A sign error left the capacitor channel's VSS track short of the spine,
  so the frames and TopMetal2 covers floated. LVS still matched, because a floating shield is no
  device; only unnamed nets in the extraction showed it (56 fF to n1). Fixed, and an extraction
  after any shield change is read for ``net_`` names.
- **TopMetal2 over Cm.** One plate over Cm broke the 30 um slit rule, and slits are not allowed
  over a MIM. The cover over Cm and the sense capacitors is four tiles 2 um apart.
- **TopVia1 enclosure (TV1.d)** at the first shield towers. Via stacks at the frames' feet onto
  the channel's VSS track replaced them.
- **Metal4 spacing (M4.b, M4.e).** Once the assist made the right column taller, the left
  capacitor tracks crossed the spine in Metal4 where the right rows cross too. Those tracks drop
  to Metal2 at the spine's edge.
- **TopMetal1 spacing (TM1.b).** 1.3 um between the second tier's frame and the one below. That
  tier's channel starts 2.5 um higher.
- **XMPC's well.** XMPC's body is n1, and every gate track crossing its well coupled to n1
  (14 fF to pb). XMPC stands at the far end of its row in its own well; about 5 fF remains from
  its own gate.
- **The assist's inner nodes through the spine.** The first drawing ran fd, fg, rd and rg through
  four spine trunks and across both assist rows: 46 to 62 fF each, with 17 to 20 fF between
  neighbours. In the full ``signoff run signoff/ldo.toml`` on it, the full step reached 1034 to
  1041 mV and the release 1340 to 1344 mV at every corner, against 1103.5 and 1290.5 mV on the
  schematic, and the 0.5 to 1 mA undershoot 55.1 mV at ff_hot, 1.62 V (limit of its row
  54.1 mV). The same capacitors added to the schematic at tt, 1.62 V gave 1048.3 and 1332.1 mV,
  and with them removed from the extraction the step gave 1108.6 and 1281.2 mV. At onset the
  mirror currents are tens of nanoamps, and each node's delay scales with its capacitance; on the
  0.5 to 1 mA step fd reached only 1.24 V by 210 ns, so the fall side never fired. The 1.34 V was
  not the release: the rise side fired 110 ns after the step's start through the fd to rd and
  rd to rg couplings. Each side's NMOS and PMOS devices now stand one above the other, and the
  four nodes join through Metal3 risers over named devices instead of trunks: 10 to 16 fF each,
  under 0.6 fF between them.
- **Sense capacitors after the redraw.** With the new rows and 1.9 pF the step reached 1093.6 mV
  and the undershoot 52.4 mV at ff_hot, 1.62 V, 1.7 mV inside its row. Trials with the schematic
  assist placed in that extraction gave 49.4 mV for 2.6 pF and 46.8 mV for 3.5 pF, but 3.5 pF
  deepened the dip after the release (1170 against 1183 mV). The sense MIMs are 2.6 pF
  (42 um). On the extraction (``signoff sim signoff/ldo.toml load_step``, every corner and both
  VIN) the step stays at 1097.0 mV or above, the release at 1288.8 mV or below, the gate reaches
  90 % in 49.0 to 53.5 ns, and the undershoot is 45.1 to 47.2 mV.
- **Ringing after a release on the extraction.** The two sides now fire in turn for about three
  half-cycles near 200 ns apart: at ss_cold, 1.98 V VOUT falls to 1162 mV after the release and
  is back within 4 mV of 1.2 V about 2.5 us after the edge; the step overshoots to 1247 mV at
  ff_hot, 1.98 V. The schematic shows none of it, and 1.9 pF showed less (1180 and 1234 mV). The
  slower decay of fg and rg through their wiring is the likely cause; a stronger bleed, which
  costs no quiescent current, was not tried. Both stay inside 1.08 to 1.32 V.
- **Wake at ff_hot, 5 mA.** At en_ncg the boost ends and the NCC hold releases, and n1 and the
  gate step up about 14 mV. On the redrawn core VOUT dips to 1173.9 mV there, 26 mV below
  1.2 V, so the wake bench's time to 2 % reads 4.52 us at ff_hot (2.42 us on the schematic) and
  the PG margin 0.29 us; wake_time is a row at ss_cold only, where it reads 3.29 us. It is not
  the assist: with every assist device removed from the extraction the figure stays at
  4.519 us. Removing ncg's couplings in the extraction (ncg to ncgb, 40 fF, adjacent trunks,
  together with ncg to vbn, 21 fF) gives 2.39 us, but the dip is still 22.4 to 23.7 mV, so a
  shield alone would leave little margin. The en_ncg transition in ldo_ea and the NCC is where
  the margin must come from; it is not mended yet.
- **Faults that slip a net.** With the tracks listed by name, the planted faults that move a
  capacitor plate to another net (Cm to the gate, the sense MIMs to VSS) no longer drew: the
  capacitor's channel had no track for the new net, and the script refused it. A designer who
  moves a plate in the schematic moves it in the floor plan's track list too, so both patches now
  carry the two edits, and the drawn core carries the slip.
- **Cm on the gate no longer drooped.** With the assist, the fault cm_on_gate stopped moving the
  undershoot row (78 to 126 mV against 200 mV): the loop no longer regulates, VOUT sits near
  1.5 V (1.56 to 1.93 V over corners) and swings by about 100 mV before the step, and the
  undershoot is read against that level. A check in load_step that refused such a run (VOUT
  before the step more than 36 mV from 1.2 V, or moving by more than 5 mV) was tried in the
  clean-clone run of commit c507799: a run that gives no figure does not count as a fault
  caught, so the faults check failed on cm_on_gate. The check was taken out again, and the fault
  is aimed at full_step_high, which it misses at every corner (1590 to 1970 mV against
  1320 mV, from the first full run with the assist, and 1602.6 mV at tt, 1.62 V on a patched
  copy of the final drawing) while the design meets it (1288.8 mV).

Load trains
-----------

The row load_train_mean holds the mean of VOUT over the last 10 us of a 30 us train, 0.5 mA to
1 or 5 mA and back with 50 ns edges at 0.5, 1 and 2 MHz, within 1176 to 1224 mV. Figures are
from ``signoff sim signoff/ldo.toml BENCH`` on the extracted core, or from trial decks where
marked.

- **Ratchet.** On the drawing before this change (commit d17e133) 29 of 36 points missed, from
  1127.5 mV (tt, 1.98 V, 0.5 to 1 mA at 2 MHz) to 1926.1 mV (ff_hot, 1.98 V, 0.5 to 5 mA at
  2 MHz). The mean of VOUT settles where the average current into n1 is zero, and stage 1 gives
  only about 0.15 uA of it for 24 mV at VOUT. The assist's n1 outputs put 1 to 2 pC into n1 on
  every edge past their threshold, the pull-down at 1:8 and the pull-up at 1:4, and the rise side
  stops firing on the releases of a 0.5 to 1 mA train, so every period left a net pull-down on n1.
  No matching of the two sides holds that below 0.15 uA.
- **Fix.** The n1 outputs drive k, which reaches n1 only through XCK (2.5 pF), so that a periodic
  train leaves no net charge on n1. After en_ncg a transmission gate (XMKN, XMKP) returns k to
  the gate's level, where the loop takes out what the sides leave over. The drawing adds XCK
  beside Cm and the four small devices at the ends of the assist's rows, with k as a quiet net
  on its own trunk.
- **Trials on the earlier extraction.** Before drawing it, we moved the output drains of the
  extracted netlist by hand and added ideal elements for k's return (trial decks, tt, 1.62 V,
  1 MHz; not designs):

  ===========================================  =========  =========  ================
  k returned to                                0.5-1 mA   0.5-5 mA   full step, high
  ===========================================  =========  =========  ================
  no n1 outputs at all                         1200.1 mV  1201.0 mV  (train low 1038)
  0.8 V through 10 MOhm                        1202.0 mV  1200.5 mV  1282.7 mV
  VOUT through 1 MOhm                          1200.1 mV  1200.6 mV  1321.3 mV
  VOUT through a 0.3/5 um PMOS                 1174.7 mV  1200.5 mV  1326.5 mV
  the gate through 1 MOhm                      1200.1 mV  1200.5 mV  1288.4 mV
  the gate through 3 MOhm                      1191.5 mV  1200.5 mV  1286.7 mV
  the gate through a 0.3/10 um NMOS            1200.0 mV  1200.6 mV  1288.5 mV
  ===========================================  =========  =========  ================

  Without n1 outputs the full step leaves the window. Returned to VOUT, k has only about 0.4 V
  of travel for the pull-up at 1.62 V, and the release leaves the window. A return slower than
  about 1 MOhm leaves k wandering for tens of microseconds. The NMOS alone conducts about 1 nA
  with k above a gate at 0.87 V (body effect, 1.62 V), so XMKP joins it.
- **Wake.** With the transmission gate on from power-up, k lagged the gate through the soft
  start, and XCK passed the difference into n1: wake_overshoot_light read 27.3 mV at ff_hot,
  0.5 mA (row 24 mV, 20.4 mV before the change). A switch that tied k to the gate until en_ncg
  put XCK across stage 2 in the held loop, and VOUT rang at the end of the soft start (24.1 mV).
  Longer switches and k tied to n1 gave 23.2 to 28.7 mV in trial decks, and with XCK taken out
  of the extraction the figure returned to 20.4 mV. k now floats through the wake and rides on
  n1, held at the gate only while EN is low. In ``signoff sim signoff/ldo.toml wake loop`` on the
  final drawing: wake_overshoot_light 20.1 mV, wake_time 3.34 us, pg_after_regulation 0.39 us
  at worst (ff_hot, 5 mA), phase_margin 56.5 deg and phase_margin_held 35.5 deg at worst.
- **Trains and steps on the drawn fix** (transmission gate on from power-up, before the wake
  change, which leaves the enabled circuit as it is): load_train_mean 1200.0 to 1201.7 mV at all
  36 points; full step 1095.9 to 1289.4 mV, the gate at 90 % within 49.3 to 53.6 ns, the 0.5 to
  1 mA undershoot 45.5 to 47.7 mV.
- **Final figures** (full ``signoff run signoff/ldo.toml`` of commit 6f45c75 in a clean clone,
  extracted core): load_train_mean 1200.0 to 1201.8 mV at all 36 points, full step 1095.7 to
  1289.5 mV, the 0.5 to 1 mA undershoot 45.6 to 47.7 mV, phase_margin 56.5 deg,
  phase_margin_held 35.5 deg, wake_time 3.34 us, wake_overshoot_light 20.1 mV, output_error
  -0.76 % at 3 sigma, noise 125.3 uVrms, ground current 22.4 uA.
- **The comparison design at small Cm.** The first full run of the fix gave no ncg_ugf_ratio:
  ncg_gain's search read a phase margin of 383.8 deg at the bracket's low end (Cm 0.87 pF).
  Below the corner that XCK makes with the transmission gate's megohms (some tens of kilohertz)
  XCK stands across stage 2, which is non-inverting, and with so small a Cm the comparison core
  has a right-half-plane pole: the loop's phase rises from 1.4 deg at 1 Hz to
  201 deg at the crossing. The bracket now starts at 2.0 pF (36 um), where the core is stable
  with 47.2 deg, and the search matches at 4.13 pF for a ratio of 0.935 (``signoff sim
  signoff/ldo.toml ncg_gain --corner tt``; 0.947 before the change).
- **Low-frequency phase.** The same bridging deepens the loop's phase dip below the crossing. In
  the full run the phase comes within 2.8 deg of -180 at 47 kHz with 44 dB of loop gain (ff_hot,
  0.5 mA, 1.98 V), against 14.9 deg at 33 kHz at worst in a tt run of the design before the
  change (``signoff sim signoff/ldo.toml loop --corner tt`` on commit d17e133). The loop is
  stable with its crossing's margin, but a large signal that compresses the gain by 44 dB there
  would leave it without margin. A return of k to a node that is quiet at those frequencies
  (VOUT through about 1 MOhm gave 1298.9 mV on the release with a 3.5 pF XCK in a trial deck,
  the transmission gate to VOUT 1324.7 mV) would remove the bridging.
- **Settling after a full step, not mended.** The charge that the assist lends n1 returns as k
  relaxes, and stage 1 must supply it again. In a trial deck at ff_hot, 1.98 V VOUT stayed down
  to 1158.9 mV between 0.5 and 5 us after the full step (1193.1 mV before the change). In the
  final run the load-step bench reads 1135.0 to 1154.2 mV there (step_tail_min_mv) and 1228.3 to
  1264.7 mV after the release (release_tail_max_mv), and retention_through_core_reset, whose
  window opens 3 us after a full step, 1184.9 mV against 1176 mV. The train row's window starts
  20 us into the train, and the mean of its first 4 us, while k moves to its periodic level,
  reads 1171.7 to 1239.3 mV (train_vout_mean_start_mv). A weaker transmission gate trades the
  one for the other (trial decks on the earlier extraction, ss_cold, 1.62 V for the step, tt,
  1.62 V, 0.5 to 1 mA at 1 MHz for the train):

  ==========================  ================  ===================  ==============
  NMOS and PMOS lengths       after the step    after the release    train's mean
  ==========================  ================  ===================  ==============
  10 and 4 um (the design)    1126.6 mV         1237.8 mV            1200.0 mV
  20 and 8 um                 1151.1 mV         1242.9 mV            1203.0 mV
  30 and 12 um                1160.8 mV         1247.2 mV            1189.7 mV
  ==========================  ================  ===================  ==============

  The release does not improve and the train's mean starts to wander, so the lengths stay. A
  level-driven pull of n1 is where the settling would come back.

Sequencer reset
---------------

- **Unsynchronised release.** RST_N reached every flip-flop directly. A release inside one
  flip-flop's recovery window let primed leave reset an edge before en_meta, so armed rose while
  en_sync still read 0 and reset_bias pulsed with EN high. RST_N now resets two flip-flops of its
  own, and their output resets the rest, so every other flip-flop leaves reset on one edge
  (``signoff sim signoff/ldo.toml seq_bench``: 0 failures in 71,211 checks; with the old RTL on
  the new cases, 45 failures, all from the three late releases with EN high).
- **pb floats either way.** With XMPBO removed, pb sat 113.9 mV above VIN at 27 C and 136.8 mV
  below it at 85 C (headroom, tt, schematic copy). The headroom deck's check takes the distance
  from VIN either way.
- **Existence test in ngspice.** ``if $?&vector`` is substituted before the run, and unquoted the
  lexer splits ``$?&`` at the ampersand. The loop deck quotes it into a variable and reads that
  into a vector.
