.subckt ldo_ncc vin vss en enb ncg ncgb in out
* REPLICA BIAS
XMP1 p1 p1 vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 n2 p1 ps ps sg13_hv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u   $ 4:1, delta Vsg set across the triode replica
XMR1 ps enb r1 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ triode replica of the load, three units
XMR2 r1 enb r2 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 r2 enb vin vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 p1 n2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 n2 n2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* START-UP
XMS1 p1 kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 kick enb vin vin sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=2.68u pd=2.68u   $ weak pull-up, tens of nA
XMS3 kick n2 vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ kick off once the loop carries current
XMS4 kick enb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
XMD1 p1 en vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 n2 enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 out en vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT BIAS
XMV0 vcm p1 vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1 uA into the input bias diode
XMV1 vcm vcm vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ weak diode, about 0.9 V

* INPUT COUPLING AND HOLD
XCC in ni cap_cmim w=26u l=26u   $ 1 pF, input pole far below the pair's own capacitance
XMH1 ni ncgb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ hold until en_ncg
XMH2 ni ncg vcm vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKB kg p1 vin vin sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 1/64 of the bias branch, about 15 nA
XMKD kg kg vcm vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ wide and short, so that kg stays below VIN at ss_cold; source at the bias as XMK
XMK ni kg vcm vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ permanent DC path, about Vt over 15 nA, 2 MOhm and a 70 kHz high-pass at every corner

* AMPLIFIER
XMTL tail n2 vss vss sg13_hv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u   $ 4:1, 2 uA a side
XMA1 vin ni tail vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMA2 out vcm tail vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ output opposite the input, so non-inverting
XML1 out enb l1 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ triode load, four replica units, K about 2
XML2 l1 enb l2 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3 l2 enb l3 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 l3 enb vin vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
