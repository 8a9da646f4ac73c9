include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "stage1_headroom"
about = "smallest Vds less Vdsat, read on the schematic core"
figure = "headroom.headroom_mv"
unit = "mV"
min = 50
