* ldo_core as drawn in the schematic
.subckt ldo_ea vin vss vout gate
X0 gate vout vin vin sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.subckt ldo_core vin vss vout gate
XEA vin vss vout gate ldo_ea
.ends
