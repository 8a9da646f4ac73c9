* a copy of the core under its own name
.include ../flat_cells.spice
.subckt ldo_core_schematic vin vss vout gate
X0 gate vout vin vin sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
XCORE vin 0 vout gate ldo_core_schematic
.end
