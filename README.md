# Retention LDO with negative-capacitance compensation

A hard LDO macro on IHP SG13G2 for retention and always-on domains. It regulates 1.2 V from a
VIN of 1.62 to 1.98 V over -20 to 85 C, at loads of 0.5 to 5 mA into 1 nF of domain capacitance,
powers down to nanoamps, and wakes under its own sequencer within 40 cycles of an 8 MHz clock.
Negative capacitance generation (NCG) at the pass gate cancels part of the gate capacitance, so
the Miller capacitor can be cut back for the same phase margin. A transient assist, class B with
a dead band, senses VOUT's slope through two small capacitors and pulls n1 and the pass gate on
fast load edges, so that a full 0.5 to 5 mA step in 50 ns and its release stay inside the 1.2 V
domain's window of 1.08 to 1.32 V. It reaches n1 through a capacitor, so that a load switching
back and forth leaves no net charge there and the mean output holds its 2 %.

Every analog block is hand-written SPICE on sg13_hv devices, rppd resistors and MIM capacitors,
with junction areas. ldo_core (the error amplifier, the negative-capacitance amplifier, the
transient assist, Cm and CN) is drawn (see Layout below), and every bench that instantiates it simulates its extraction. The
other blocks are simulated as schematic with estimated wire loads. A Python model of the loop
(model/ldo_model.py) takes its parameters from block simulations at each corner and is compared
with the transistors. The sequencer has a self-checking testbench around a Python reference and
is routed by the kit's stock OpenROAD flow (flow/).

The [datasheet](doc/datasheet.md) holds the results, the main curves and the limits known today,
written from the last signoff run.

## Block diagram

```
             VIN ─────────────┬──────────────────────────┬───────────────┐
                              │                          │               │
 EN, CLK, RST_N ──▶ ldo_seq ──▶ ldo_ls x3 ── en_bias ──▶ ldo_bias ─ vbp, vbn
 (VCORE domain)     (RTL)     (VIN latches)  en_ss ───▶ ldo_ss ── vramp │
                      │                      en_ncg ─┐                  │
                      ▼ PG                           ▼                  │
                              VREF ──▶ ldo_ea stage 1 ── n1 ── stage 2 ─┴─ gate ──▶ ldo_pass ──┬── VOUT
                              VFB ───▶    ▲                      │   ▲                           │
                                          └──── Cm ──────────────┼───┼───────────────────────────┤
                                                    ldo_ncc (K=2) ─ CN                          ldo_div
                                   ldo_assist (en_ncg): VOUT's slope ──▶ n1 and gate              │
                                                                                                  │
                                                                                                 VFB
```

ldo_core holds ldo_ea, ldo_ncc, ldo_assist, Cm and CN; ldo_top joins the analog blocks and the three latches.
The sequencer (rtl/ldo_seq.sv) runs in the whole-circuit bench through ngspice's d_cosim with
Icarus, and drives the latches through kit inverters (sg13g2_inv_1).

## Ports

| Port | Domain | Use |
|---|---|---|
| VIN | 1.62 to 1.98 V | input supply |
| VOUT | 1.2 V | regulated output, 1 nF and the load outside |
| VSS | 0 V | ground and substrate |
| VREF | 0.5 V | reference input |
| VCORE | 1.08 to 1.32 V | supply of the sequencer and of the latch drivers |
| EN | VCORE | enable, asynchronous. EN must rise only once VIN is within 1.62 to 1.98 V. The regulator has no VIN lock-out, so a wake that runs while VIN is still rising leaves VOUT far above 1.2 V as VIN arrives, and PG does not show it. |
| CLK | VCORE | 8 MHz clock |
| RST_N | VCORE | reset of the sequencer, which leaves the regulator as it is. RST_N must be low while VCORE comes up, because the sequencer has no power-on reset of its own. After that it may be asserted and released asynchronously at any time. A release takes effect two CLK edges later, through the sequencer's own synchroniser, and only while CLK runs. |
| PG | VCORE | power-good |

## Results

The table below and the datasheet are written by `make datasheet` from the run that the table
names, the clean-clone `.ci/run` of commit 6f45c75. The curves in doc/plots and the model's sweeps
in doc/model_sweeps.rst come from the same sources. The goal of 25 mV for the 0.5 to 1 mA
undershoot is a stretch row and is missed, with its attempts in the design notes.

<!-- results: written by scripts/datasheet.py -->
Figures from the `signoff run signoff/ldo.toml` (SIGNOFF OPEN) and `signoff run signoff/ldo_core.toml` (SIGNOFF PASS), signoff 1.6c, on the sources of commit 6f45c75, as in the [datasheet](doc/datasheet.md).

Each figure is the worst over the row's conditions. The netlist column is read from the decks that the run left: extracted means that the bench simulates ldo_core from its layout's extraction, with the other blocks as schematic, schematic means that it uses no drawn block, model means the Python loop model, and logic a bench of the sequencer that simulates no corner. The table that signoff writes says "on the schematic" for every row, because the configuration is of kind models. Kind tells the specification's rows (spec and stretch) from the project's own rows and the drawn core's row.

| Row | Kind | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| ground current at 0.5 mA load (from a settled transient) | spec | at most 60 uA | 22.4 uA | tt | extracted | met |
| power-down input current from VIN at 85 C | spec | at most 200 nA | 7.55 nA | ff_hot | extracted | met |
| enable to within 2% of final output at 5 mA | spec | at most 5 us | 3.34 us | ss_cold | extracted | met |
| undershoot for 0.5 to 1 mA in 50 ns into 1 nF | spec | at most 200 mV | 47.7 mV | ff_hot, 1.62 V | extracted | met |
| loop phase margin from 0.5 to 5 mA | spec | at least 50 deg | 56.5 deg | ff_hot, 0.5 mA, 1.98 V | extracted | met |
| loop UGF at 0.5 mA over that with CN removed and the Miller capacitor re-tuned to equal margin | spec | at least 1.3 | 0.935 | tt | extracted and schematic | out of reach |
| untrimmed output error over line, load and temperature, mean and 3 sigma of mismatch | spec | at least -2 %, at most 2 % | -0.762 % | ss_cold, 5 mA, 85 C, 1.62 V, 3sigma of 20 samples | extracted | met |
| the same load step, stretch limit | stretch | at most 150 mV | 47.7 mV | ff_hot, 1.62 V | extracted | met (stretch) |
| output noise from 10 Hz to 1 MHz by .noise at 0.5 mA | stretch | at most 250 uVrms | 125.3 uVrms | tt | extracted | met (stretch) |
| whole circuit: wakes under its sequencer and regulates, output at the end of the run | spec | at least 1176 mV, at most 1224 mV | 1203.7 mV | tt | extracted | met |
| whole circuit at every corner | spec | at least 1176 mV, at most 1224 mV | 1203.7 mV | tt | extracted | met |
| gain margin of the negative-capacitance local loop at the pass gate (return ratio at 0 deg), worst mismatch sample | spec | at least 3 dB | 18.3 dB | ss_cold, 0.5 mA, 1.98 V, sample 2 | extracted | met |
| constant-gm bias: enable to within 10% of its final current, from a transient | spec | at most 1 us | 0.602 us | ss_cold, 1.62 V | schematic | met |
| loop model's UGF against the transistors, absolute error, 0.5 and 5 mA | spec | at most 15 % | 3.99 % | ff_hot, 0.5 mA | model | met |
| failed checks of the sequencer's self-checking bench and reset test in Icarus | spec | at most 0 | 0 | tt | logic | met |
| checks that the sequencer's bench ran | spec | at least 1 | 71211 | tt | logic | met |
| worst setup slack of the routed sequencer at the slow corner, 5% derate | spec | at least 0 ns | 98.9 ns | tt | logic | met |
| worst hold slack of the routed sequencer at the fast corner, 5% derate | spec | at least 0 ns | 0.108 ns | tt | logic | met |
| routing violations of the sequencer after detailed route | spec | at most 0 | 0 | tt | logic | met |
| loop phase margin with the NCC input held, as in the wake before en_ncg | project | at least 30 deg | 35.5 deg | ff_hot, 0.5 mA, NCC input held | extracted | met |
| power-good edge less the time of entering 2% of the final output, at 5 mA | project | at least 0 us | 0.391 us | ff_hot | extracted | met |
| output overshoot of a wake at 0.5 mA | project | at most 24 mV | 20.1 mV | ff_hot, 0.5 mA | extracted | met |
| lowest output through an RST_N pulse at 5 mA and a loss and return of VCORE with RST_N low | project | at least 1176 mV | 1184.9 mV | ff_hot | extracted | met |
| enables that come up set when VIN ramps with VCORE at 0, any mismatch sample | project | at most 0 | 0 | tt, sample 1 | extracted | met |
| VIN current after a VIN ramp with VCORE at 0, any mismatch sample | project | at most 200 nA | 10.2 nA | ff_hot, sample 8 | extracted | met |
| smallest Vds less Vdsat of the stage-1 tail, folding sinks, cascodes and mirror output, the stage-2 sink and the NCC tail, boost on and off, read on the schematic core | project | at least 50 mV | 68.3 mV | ss_cold, 5 mA, NCC input held, 1.62 V | schematic | met |
| stage1_headroom at slow transistors and passives with 85 C, 1.62 V and 5 mA, a crossing of the ranges where the pass device is nearest to leaving saturation | project | at least 50 mV | 59.3 mV | ss_cold, 5 mA, NCC input released, 85 C, 1.62 V | schematic | met |
| output 20 us after VIN returns from a 1 us dip to 1.0 V at 5 mA, against the output before the dip | project | at least -2 %, at most 2 % | 0.000667 % | tt | extracted | met |
| bias diode current (0.5 uA unit at tt) at the end of the VIN dip run, with no new EN edge | project | at least 0.1 uA | 0.387 uA | ss_cold | extracted | met |
| NCC input's distance from its bias 190 us after a load change from 0.5 to 5 mA, and after the change back | project | at most 10 mV | 0.646 mV | ss_cold | extracted | met |
| NCC input's distance from its bias at the PG edge of a wake at 5 mA; a third of the NCC pair's linear input range, about 60 mV | project | at most 20 mV | 10.3 mV | ss_cold | extracted | met |
| EN to en_ncg set through the sequencer, a kit inverter and its latch, at the line extremes (edge 34 is 4.25 us) | project | at most 4.5 us | 4.2 us | ss_cold, 1.62 V | schematic | met |
| power-down input current from reset at both ends of temperature and VIN | project | at most 200 nA | 7.55 nA | ff_hot, 85 C, 1.98 V | extracted | met |
| input current 30 us after a power-down that follows a wake, both ends of VIN and temperature | project | at most 200 nA | 29.2 nA | ff_hot, 85 C, 1.62 V | extracted | met |
| model's NCC gain K at 1 MHz, from ldo_ncc's own .ac with the core's extracted wiring; CN's negative part is (K - 1) CN, so 1.6 keeps 0.6 of the cancellation designed at K = 2, and 2.4 is the drawn core's ncc_gain bound | project | at least 1.6, at most 2.4 | 2.18 | ff_hot, 0.5 mA | model | met |
| lowest output on a 0.5 to 5 mA step in 50 ns and its release, the 1.2 V domain's window | project | at least 1080 mV | 1095.7 mV | ss_cold, 1.62 V | extracted | met |
| highest output on a 0.5 to 5 mA step in 50 ns and its release, the 1.2 V domain's window | project | at most 1320 mV | 1289.5 mV | ss_cold, 1.62 V | extracted | met |
| pass gate at 90 % of its travel after the start of a 0.5 to 5 mA edge of 50 ns | project | at most 100 ns | 50.7 ns | ss_cold, 1.62 V | extracted | met |
| pass gate at 90 % of its travel after the start of a 5 to 0.5 mA edge of 50 ns | project | at most 100 ns | 53.6 ns | ss_cold, 1.62 V | extracted | met |
| undershoot for 0.5 to 1 mA in 50 ns with the transient assist, no worse than the 54.1 mV of the design without it | project | at most 54.1 mV | 47.7 mV | ff_hot, 1.62 V | extracted | met |
| undershoot for 0.5 to 1 mA in 50 ns, the transient assist's goal | stretch | at most 25 mV | 47.7 mV | ff_hot, 1.62 V | extracted | missed (stretch) |
| mean output over the last 10 us of a 30 us load train from 0.5 mA to 1 or 5 mA, 50 ns edges, 50 % duty, at 0.5, 1 and 2 MHz; a load inside the range, so the output's DC limit of 2 % | project | at least 1176 mV, at most 1224 mV | 1201.8 mV | ss_cold, 0.5 to 5 mA, 2 MHz, 1.98 V | extracted | met |
| output at 0.5 mA from the settled transient of the ground-current bench; the main function on its shortest bench | project | at least 1176 mV, at most 1224 mV | 1200 mV | tt | extracted | met |
| ground current at 0.5 mA load with the transient assist, its goal | stretch | at most 25 uA | 22.4 uA | tt | extracted | met (stretch) |
| NCC gain from the gate sense input to the CN plate at 1 MHz, core alone | core | at least 1.6, at most 2.4 | 2.17 | ff_hot | extracted | met |

Printed figures that no row holds, from the same run:

| Figure | Value | Where | Bench | Netlist |
|---|---|---|---|---|
| Q of the dominant closed-loop pair at tt, 0.5 mA (flat is 0.71) | 0.70 to 0.72 | tt, 0.5 mA, both VIN | loop | extracted |
| highest Q, 0.5 to 5 mA | 0.75 | ff_hot, 0.5 mA, 1.62 V | loop | extracted |
| highest Q with the NCC input held | 1.46 | ff_hot, 0.5 mA, NCC input held | loop | extracted |
| lowest VOUT on the 0.5 to 5 mA step in 50 ns | 1096 mV | ss_cold, 1.62 V | load_step | extracted |
| highest VOUT on the release, 5 to 0.5 mA in 50 ns | 1290 mV | ss_cold, 1.62 V | load_step | extracted |
| lowest VOUT from 0.5 to 5 us after the 0.5 to 5 mA step | 1135 mV | ss_cold, 1.62 V | load_step | extracted |
| highest VOUT from 0.5 to 5 us after the release | 1265 mV | ff_hot, 1.62 V | load_step | extracted |
| mean VOUT over the first 4 us of a load train (the row holds its last 10 us) | 1172 to 1239 mV | tt, 0.5 to 1 mA, 2 MHz, 1.98 V; ss_cold, 0.5 to 5 mA, 2 MHz, 1.98 V | load_train | extracted |
<!-- end of results -->

![Loop gain at tt](doc/plots/loop_tt.png)

The plot is the loop gain at tt, 1.62 V, 0.5 and 5 mA, from the loop bench of the same run
(Tian's method at VOUT, extracted core). `make datasheet` draws it with the datasheet's other
curves and writes the table above.

The UGF ratio and the open items above stand in signoff/pending. doc/crossings.rst holds the run of each block's
shortest bench at the crossings of the ranges, outside CI (`make crossings`).

## Layout

![ldo_core layout](doc/plots/ldo_core_layout.png)

ldo_core (ldo_ea, ldo_ncc, ldo_assist, Cm and CN) is drawn by `layout/ldo_core.py` from the
kit's PCells, which KLayout generates into build/layout/pcells. The script reads every size from
the four cell files, so a resized schematic is drawn again by `make layout`, and it stops on any
device, capacitor or net that its floor plan does not place. The rows stand in two columns with
the Metal3 spine between them, and the MIM capacitors stand in tiers above the rows. Every
Metal2 track of a row's channels and every trunk of the spine is placed by name, in the order
that the floor plan lists.

- The right column holds, from the bottom, the input pair with the soft-start input, the boost
  pair, the tails, the bias units, the large-error pull-down, the cascodes and stage 2, the
  mirror with the n1 preset, and the assist's NMOS and PMOS rows, under Cm and XCK. The pairs
  stand low, so that vfb, vref and vramp run short from the lower edge, and the rows on n1 stand
  high.
- The left column holds the four rows of boost sinks, the sinks and the NCC, whose pair sits at
  the top under CC and CN. The assist's two sense capacitors stand in a second tier above CC and
  CN and reach over the spine. XCK, which couples the assist's outputs (k) to n1, stands beside
  Cm with its top plate on n1.
- A vss track or trunk stands between the high-impedance nets (n1, d1, vfb, the NCC input, the
  assist's two sense nodes and k) and the nets that switch at the end of the boost or carry
  references (ncg, ncgb, pb, vcnb, en, enb, vref, vramp). The script refuses an order that puts
  one next to the other.
- The input pair, the boost pair, the NCC pair, the NCC tail mirror, the sinks and the boost
  sinks are common-centroid with dummies. The stage-1 mirror is ABBA with dummies, the NCC
  triode replica and load are interleaved about one centroid with dummies, and XMP2 is split
  about XMP1, each half in an xncc_ps well of its own. The assist's mirrors with more than one
  output finger stand about their diodes.
- The top plates of every MIM lie under a vss TopMetal2 cover, joined through TopVia2 to a
  TopMetal1 frame around the plate. The kit needs slits in TopMetal2 wider than 30 um and
  forbids them over MIM, so the cover of Cm and of each sense capacitor is four tiles 2 um
  apart. Cm's cover adds 42 fF from n1 to vss.
- Each top plate leaves on the spine's side, Cm's included, so that n1 runs short to its trunk.
- vin and the spine's two outer vss trunks are 2 um wide and supply tracks 0.5 um, with via
  arrays where they meet. Every vss track of a row runs on to the ptap1 ring on its side, and
  every vss trunk joins the ring at both ends.
- Pins stand on Metal3 at the lower edge, apart from vout, gate and nccin at the upper edge.

Its own analog configuration, signoff/ldo_core.toml, holds DRC, LVS, one row on the core alone
and the layout fault.

| Figure | Value | Run |
|---|---|---|
| area, extracted | 61,243 um2 | `signoff run signoff/ldo_core.toml` in the clean-clone `.ci/run` of commit 6f45c75 (SIGNOFF PASS) |
| wiring capacitance, extracted | 2,582 fF | same run |
| NCC gain at 1 MHz, extracted (schematic) | tt 2.10 (2.14), ss_cold 1.98 (2.03), ff_hot 2.17 (2.23) | same run; schematic from `signoff sim signoff/ldo_core.toml core_ncc_gain -j 2 --schematic` |
| LU.b, largest N+ distance to a tie, drawn layout (the GDS that is extracted) | 11.40 um of 20 um | `make layout-rules` |
| smallest wide-line spacing margin, drawn layout | Metal2, Metal3 and Metal4 0.16 um, Metal5 3.26 um, Metal1 2.84 um | `make layout-rules` |

`layout/wiring.py` reads the wiring of the high-impedance nets from an extraction (`signoff
extract signoff/ldo_core.toml ldo_core`, then `python3 layout/wiring.py
build/extracted/ldo_core.spice`). Before is the drawing of commit 23bb509, without the assist,
and after is this one, with the assist and XCK. The coupling column sums ncg, ncgb, pb, vcnb, en, enb, vref and vramp.

| Net | Total before, fF | Coupling before, fF | Total after, fF | Coupling after, fF |
|---|---|---|---|---|
| n1 | 135.1 | 39.8 (pb 14.4, ncgb 12.8, vcnb 11.3) | 186.9 | 6.2 (pb 5.0) |
| d1 (xea_d1) | 76.1 | 20.1 (en 9.6, ncg 9.5) | 41.1 | 0.6 |
| vfb | 74.6 | 42.9 (vref 31.5) | 34.7 | 1.9 |
| NCC input (xncc_ni) | 76.1 | 0.5 | 65.7 | 0.2 |

n1 carries Cm's cover (42 fF in the drawing before XCK) and, since XCK, that capacitor's top-plate
tab and cover as well, which added 22.6 fF. Most of what remains to pb is XMPC's own gate, which
lies over its n1 well.

## Use

Two commands, from the project's root:

| Command | Does |
|---|---|
| `make` | builds the sequencer's compiled model for d_cosim, the gm/ID tables and the core's layout, and runs the whole-circuit bench at tt, printing its figures |
| `make check` | runs the tests and the layout's rule margins, then `signoff run` on each configuration in signoff/ |

`make crossings` runs each block's shortest bench at the crossings of the ranges and writes
doc/crossings.rst (about 10 minutes on 8 cores, outside CI).

`make seq-bench` runs the sequencer's self-checking Icarus testbench and `make seq-flow` its
OpenROAD flow (about a minute on three cores, into build/flow), each through `signoff sim`.
`make seq-cases` writes the testbench's stimulus and expected outputs again from the seeded
generator and the Python reference.

`make datasheet` runs the decks of the last `signoff run` (under build/signoff) again with their
waveforms written, draws the curves into doc/plots and writes doc/datasheet.md and the results
above (outside CI, with matplotlib). It reads the model's sweeps under build/model/sweeps, and
fails without them unless `DATASHEET_FLAGS=--no-model` is given.

`make model` runs the model bench at every corner, 0.5 and 5 mA, and prints the loop model's
pole table, the comparison design's Cm and the UGF ratio with its bound. The model
(model/ldo_model.py) is a nodal matrix of the loop whose parameters the bench takes from block
simulations at the same corner; it also gives the DC error, the output noise and the supply
rejection. `make model-sweeps` runs it over load at each corner and writes doc/model_sweeps.rst
(about 5 minutes on 3 cores, outside CI).

CI runs `.ci/run`, which installs the Python packages, runs `make check`, prints
signoff/pending and fails on SIGNOFF FAIL or ERROR. Its last run, on a clean clone of commit 6f45c75
with an empty HOME, passed in 1989 s on 8 cores, a little over the 30 minutes that CI aims at. The
spec rows took 1438 s and the planted faults 503 s. Each fault reruns its row at every corner.
cm_on_gate reruns the ground-current bench at tt alone, and assist_blind the 100 us load-step deck
at six points, the longest that a fault still reruns.

`signoff` is a required tool, installed on the machine and never part of this project. The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints. ngspice 45, Icarus Verilog,
KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (platform ihp-sg13g2) and
the IHP SG13G2 kit under $PDK_ROOT are required as well; `.ci/run` checks that they are there and
installs the Python packages in requirements.txt.

The gm/ID plots in doc/plots are drawn by `make gmid-plots`, which needs matplotlib. The layout
plot is drawn by `make layout-plot` with KLayout.
