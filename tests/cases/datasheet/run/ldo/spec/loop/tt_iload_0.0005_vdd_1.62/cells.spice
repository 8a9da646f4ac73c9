* ldo_core as extracted, flat
.subckt ldo_core vin vss vout gate
X0 gate vout vin vin sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
X1 vout vss cap_cmim w=8u l=8u
.ends
