* headroom
.include cells.spice
XEA vin 0 vout gate ldo_ea
.end
