.subckt ldo_bias vin vss en enb vbp vbn
* CORE
XMN1 vbn vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ NMOS unit at 0.5 uA, gm/ID about 8, long L for ro
XMN2A vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 8 units at 1 uA, a quarter of the diode's density
XMN2B vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2C vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2D vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2E vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2F vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2G vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2H vbp vbn tail vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 vbn vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ PMOS unit, feeds the NMOS diode
XMP2A vbp vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ diode of 2 units, 1 uA halves the settling of the loaded vbp
XMP2B vbp vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESISTOR
XR1 tail r1 vss rppd w=0.5u l=49u b=0   $ 4 segments, 100 kOhm sets 0.5 uA at tt
XR2 r1 r2 vss rppd w=0.5u l=49u b=0
XR3 r2 r3 vss rppd w=0.5u l=49u b=0
XR4 r3 vss vss rppd w=0.5u l=49u b=0

* START-UP
* A rising en couples kick high through CK, and MS pulls vbp down until MK, driven by the core,
* discharges kick. While en is high, MW also pulls kick up, so a core that dies later, in a dip of
* VIN, restarts without a new en edge. Once the core runs, MK holds kick within 10 mV of VSS
* against MW. While en is low, MR holds kick at en.
XCK kick en cap_cmim w=8u l=8u   $ about 100 fF, ten times the rest of the kick node
XMS vbp kick vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK kick vbn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ ends the kick early, less overshoot to settle
XMW kick enb vin vin sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak continuous start-up, 0.16 to 0.31 uA
XMR kick enb en vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POWER-DOWN
XMPU vbp en vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD vbn enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUTS
* PMOS unit: sg13_hv_pmos w=2u l=4u ng=1, gate vbp, source vin, 0.5 uA at tt
* NMOS unit: sg13_hv_nmos w=1u l=4u ng=1, gate vbn, source vss, 0.5 uA at tt
XCW1 vbp vss cparasitic c=20f   $ routed across the macro
XCW2 vbn vss cparasitic c=20f
XCW3 tail vss cparasitic c=5f
XCW4 kick vss cparasitic c=2f
.ends
