| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin from 0.5 to 5 mA | at least 50 | 56.636 | deg | ff_hot iload=0.0005 vdd=1.98 | 56.636 | 59.758 | met on the schematic |
| loop model's UGF against the transistors | at most 15 |  | % |  |  |  | not measured |
| failed checks of the sequencer's bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| smallest Vds less Vdsat, read on the schematic core | at least 50 | 61.762 | mV | tt | 61.762 | 61.762 | met on the schematic |
