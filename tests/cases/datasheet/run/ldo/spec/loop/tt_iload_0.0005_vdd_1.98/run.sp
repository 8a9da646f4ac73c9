* loop at tt
.include cells.spice
XCORE vin 0 vout gate ldo_core
.end
