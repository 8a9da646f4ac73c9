include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "stage1_headroom"
about = "smallest Vds less Vdsat, read on the schematic core"
figure = "headroom.headroom_mv"
unit = "mV"
min = 50

[[bench]]
name = "seq_bench"
command = "python3 seq.py"
no_corners = "logic simulation has no corner"
