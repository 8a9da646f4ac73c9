# Retention LDO with negative-capacitance compensation

A hard LDO macro on IHP SG13G2 for retention and always-on domains. It regulates 1.2 V from a
VIN of 1.62 to 1.98 V over -20 to 85 C, at loads of 0.5 to 5 mA into 1 nF of domain capacitance,
powers down to nanoamps, and wakes under its own sequencer within 40 cycles of an 8 MHz clock.
Negative capacitance generation (NCG) at the pass gate cancels part of the gate capacitance, so
the Miller capacitor can be cut back for the same phase margin.

Every analog block is hand-written SPICE on sg13_hv devices, rppd resistors and MIM capacitors,
with junction areas. ldo_core (the error amplifier, the negative-capacitance amplifier, Cm and CN)
is drawn (see Layout below), and every bench that instantiates it simulates its extraction. The
other blocks are simulated as schematic with estimated wire loads.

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
                                                                                                  │
                                                                                                 VFB
```

ldo_core holds ldo_ea, ldo_ncc, Cm and CN; ldo_top joins the analog blocks and the three latches.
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
| EN | VCORE | enable, asynchronous |
| CLK | VCORE | 8 MHz clock |
| RST_N | VCORE | reset of the sequencer; leaves the regulator as it is |
| PG | VCORE | power-good |

## Results

Figures from one full `signoff run signoff/ldo.toml` of the second pass, at the corners each row
names, worst case over the row's conditions. "Extracted" means that the bench simulates ldo_core
from its layout's extraction, with the other blocks as schematic; "schematic" means that the
bench uses no drawn block (signoff's own table says "on the schematic" for every row). The last
two rows come from the model bench alone (`signoff sim signoff/ldo.toml model -j 3`, every
corner at 0.5 and 5 mA), not from a full run.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| ground current at 0.5 mA | at most 60 uA | 24.2 uA | tt | extracted | met |
| power-down input current | at most 200 nA | 6.1 nA | ff_hot | extracted | met |
| wake to 2 % at 5 mA | at most 5 us | 3.31 us | ss_cold | extracted | met |
| load step 0.5 to 1 mA, undershoot | at most 200 mV (stretch 150) | 40.8 mV | ff_hot, 1.62 V | extracted | met |
| phase margin, 0.5 to 5 mA | at least 50 deg | 56.6 deg | ff_hot, 0.5 mA, 1.98 V | extracted | met |
| UGF ratio with and without CN | at least 1.3 | 0.96 | tt | extracted against a schematic comparison core | out of reach |
| output error, 3 sigma of 20 samples | within 2 % | -0.81 % | ss_cold, 85 C, 1.62 V, 5 mA | extracted | met |
| output noise, 10 Hz to 1 MHz | at most 250 uVrms (stretch) | 136 uVrms | tt | extracted | met |
| whole circuit under its sequencer | 1176 to 1224 mV | 1199.8 mV | every corner | extracted | met |
| NCC local-loop gain margin | at least 3 dB | 17.4 dB | ss_cold, 0.5 mA, 1.98 V, 10 samples | extracted | met |
| bias start-up, slower of both loops | at most 1 us | 0.61 us | ss_cold, 1.62 V | schematic | met |
| phase margin with the NCC input held (project) | at least 30 deg | 39.4 deg | ff_hot, 0.5 mA | extracted | met |
| PG after VOUT is within 2 % (project) | at least 0 us | 1.51 us | ss_cold | extracted | met |
| overshoot of a wake at 0.5 mA (project) | at most 24 mV | 8.4 mV | ff_hot | extracted | met |
| VOUT through a core reset and VCORE loss (project) | at least 1176 mV | 1199.7 mV | tt | extracted | met |
| VIN current after a VIN ramp with VCORE at 0 (project) | at most 200 nA | 8.7 nA | ff_hot, 10 samples | extracted | met |
| NCC input 190 us after a 0.5 to 5 mA change and back (project) | at most 10 mV | 0.08 mV | ss_cold | extracted | met |
| EN to en_ncg through the sequencer and a latch (project) | at most 4.5 us | 4.20 us | ss_cold, 1.62 V | schematic | met |
| smallest Vds - Vdsat in stage 1, stage 2 and the NCC tail (project) | at least 50 mV | 61.8 mV | ff_hot, 5 mA, 1.62 V (NCC tail) | schematic copy of the core | met |
| VOUT 20 us after a 1 us VIN dip to 1.0 V at 5 mA (project) | within 2 % | 0.00 % | every corner | extracted | met |
| bias current after that dip (project) | at least 0.1 uA | 0.39 uA | ss_cold | extracted | met |
| power-down current at -20 and 85 C, both VIN (project) | at most 200 nA | 6.1 nA | ff_hot, 85 C, 1.98 V | extracted | met |
| power-down current after a wake (project) | at most 200 nA | 10.0 nA | ff_hot, 85 C, 1.98 V | extracted | met |
| loop model's UGF against the transistors | at most 15 % | 2.0 % | ss_cold, 5 mA | model against extracted | met |
| model's NCC gain at 1 MHz (project) | 1.6 to 2.4 | 1.91 to 2.06 | every corner | schematic NCC with extracted wiring | met |

Printed figures that no row holds, from the same run: Q of the dominant closed-loop pair at tt,
0.5 mA is 0.79 to 0.80 extracted (0.72 on the schematic, at which Cm and CN were set); the full
0.5 to 5 mA step takes VOUT down to 981 mV and its release up to 1456 mV (ff_hot, 1.62 V); the
NCC input is up to 108 mV off its bias at PG (ss_cold, 5 mA). Each is listed in signoff/pending.
The drawn core's own configuration, signoff/ldo_core.toml, ends in SIGNOFF PASS (see Layout).

![Loop gain at tt](doc/plots/loop_tt.png)

The plot is the loop gain at tt, 1.62 V, from the loop bench of the same run (Tian's method at
VOUT, extracted core), drawn by `python3 scripts/plot_loop.py OUT LABEL RUN_FOLDER ...`.

The sequencer's own bench and flow are not built yet; their rows, the UGF ratio and the open
items above stand in signoff/pending. doc/crossings.rst holds the run of each block's
shortest bench at the crossings of the ranges, outside CI (`make crossings`).

## Layout

![ldo_core layout](doc/plots/ldo_core_layout.png)

ldo_core (ldo_ea, ldo_ncc, Cm and CN) is drawn by `layout/ldo_core.py` from the kit's PCells,
which KLayout generates into build/layout/pcells. The script reads every size from the three
cell files, so a resized schematic is drawn again by `make layout`. The rows stand in two
columns with the Metal3 spine between them. On the right, under Cm, are the stage-1 bias units,
the large-error pull-down, the boost pair with the n1 preset, stage 2, the cascodes, the pair
and the mirror. On the left, under CC and CN, are the four rows of boost sinks, the sinks and the
NCC, whose tail mirror takes two rows and whose pair sits at the top. The input pair (with the
soft-start input), the boost pair, the NCC pair, the NCC tail mirror, the sinks and the boost
sinks are common-centroid with dummies, the mirrors interdigitated with dummies, and each sink
or mirror diode sits in the middle of the devices it feeds. A PMOS row can hold wells on
different nets, each with its own tie. Every row has its own tie strip, and a ptap1 ring
surrounds the core. Its own analog configuration, signoff/ldo_core.toml, holds DRC, LVS, one row
on the core alone and the layout fault.

| Figure | Value | Run |
|---|---|---|
| area, extracted | 36,816 um2 (180 um by 205 um) | `signoff run signoff/ldo_core.toml -j 2` |
| wiring capacitance, extracted | 1,897 fF | same run |
| NCC gain at 1 MHz, extracted (schematic) | tt 1.98 (2.04), ss_cold 1.89 (1.97), ff_hot 2.05 (2.12) | same run; schematic from `signoff sim signoff/ldo_core.toml core_ncc_gain -j 2 --schematic` |
| LU.b, largest N+ distance to a tie, drawn layout (the GDS that is extracted) | 11.10 um of 20 um | `make layout-rules` |
| smallest wide-line spacing margin, drawn layout (the GDS that is extracted) | Metal4 0.86 um, Metal1 2.84 um | `make layout-rules` |

## Use

Two commands, from the project's root:

| Command | Does |
|---|---|
| `make` | builds the sequencer's compiled model for d_cosim, the gm/ID tables and the core's layout, and runs the whole-circuit bench at tt, printing its figures |
| `make check` | runs the tests and the layout's rule margins, then `signoff run` on each configuration in signoff/ |

`make crossings` runs each block's shortest bench at the crossings of the ranges and writes
doc/crossings.rst (about 10 minutes on 8 cores, outside CI).

`make model` runs the model bench at every corner, 0.5 and 5 mA, and prints the loop model's
pole table, the comparison design's Cm and the UGF ratio with its bound. The model
(model/ldo_model.py) is a nodal matrix of the loop whose parameters the bench takes from block
simulations at the same corner; it also gives the DC error, the output noise and the supply
rejection. `make model-sweeps` runs it over load at each corner and writes doc/model_sweeps.rst
(about 5 minutes on 3 cores, outside CI).

CI runs `.ci/run`, which installs the Python packages, runs `make check`, prints
signoff/pending and fails on SIGNOFF FAIL or ERROR. Its last recorded run, on a clean clone with an
empty HOME, took 923 s on 8 cores.

`signoff` is a required tool, installed on the machine and never part of this project. The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints. ngspice 45, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT are required as well; `.ci/run` installs the Python
packages in requirements.txt.

The gm/ID plots in doc/plots are drawn by `make gmid-plots`, which needs matplotlib. The layout
plot is drawn by `make layout-plot` with KLayout.
