* hierarchical core
.include ../hierarchy_cells.spice
XCORE vin 0 vout gate ldo_core
.end
