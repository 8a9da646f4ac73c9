| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| constant-gm bias: enable to within 10% of its final current, from a transient | at most 1 | 0.62794 | us | ss_hot vdd=1.98 | 0.61608 | 0.62794 | met on the schematic |
