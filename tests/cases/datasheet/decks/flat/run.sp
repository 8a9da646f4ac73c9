* flat core
.include ../flat_cells.spice
XCORE vin 0 vout gate ldo_core
.end
