kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "phase_margin"
about = "loop phase margin from 0.5 to 5 mA"
figure = "loop.pm_deg"
unit = "deg"
min = 50

[[spec]]
name = "model_ugf_error"
about = "loop model's UGF against the transistors"
figure = "model.ugf_err_pct"
unit = "%"
max = 15

[[spec]]
name = "sequencer_bench"
about = "failed checks of the sequencer's bench"
figure = "seq_bench.failures"
max = 0
