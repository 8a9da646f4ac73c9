* comparison core defined ahead of the flat one, which ngspice then ignores
.include ../hierarchy_cells.spice
.include ../flat_cells.spice
XCORE vin 0 vout gate ldo_core
.end
