.subckt ldo_pass vin gate vout en
* PASS DEVICE
XMP vout gate vin vin sg13_hv_pmos w=560u l=0.45u ng=56 as=106.4p ad=106.4p ps=582.4u pd=582.4u   $ stays 20 mV inside saturation at 5 mA, ss, 85 C and VIN 1.62 V

* POWER-DOWN PULL-UP
XMOFF gate en vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ gate to VIN while en is low, leaks under 1 nA

* WIRING
XCW1 gate vin cparasitic c=40f   $ gate strap along the pass array
XCW2 vout vin cparasitic c=60f
.ends
