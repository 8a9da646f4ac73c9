.subckt ldo_ncc vin vss en enb ncg ncgb in out
* REPLICA BIAS
XMP1 p1 p1 vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 n2 p1 ps ps sg13_hv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u   $ 4:1, delta Vsg set across the triode replica
XMR1 ps enb r1 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ triode replica of the load, three units
XMR2 r1 enb r2 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 r2 enb vin vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 p1 n2 vss vss sg13_hv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMN2 n2 n2 vss vss sg13_hv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u   $ wide with XMN1 and XMTL, lower Vdsat for the tail

* START-UP
XMS1 p1 kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 kick enb vin vin sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=2.68u pd=2.68u   $ weak pull-up, 0.13 to 0.31 uA
XMS3 kick n2 vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ kick off once the loop carries current
XMS4 kick enb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
XMD1 p1 en vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 n2 enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 out en vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT BIAS
XMV0 vcm p1 vin vin sg13_hv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u   $ 2 to 3.5 uA into the input bias diode, so that vcm is back within a microsecond when the gate's soft-start swing drags it through CC
XMV1 vcm vcm vss vss sg13_hv_nmos w=3.5u l=5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u   $ about 0.9 V; long, so that the NCC tail keeps its headroom at 1.62 V

* INPUT COUPLING AND HOLD
XCC ni in cap_cmim w=26u l=26u   $ 1 pF, input pole far below the pair's own capacitance; top plate on ni, bottom plate on the gate side
XMH1 ni ncgb vcm vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ hold until en_ncg; wide enough to follow vcm at ss_cold, where neither device has much drive at mid-rail
XMH2 ni ncg vcm vin sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKB kg p1 vin vin sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 1/64 of the bias branch, 3 to 8 nA
XMKD kg kg vcm vss sg13_hv_nmos w=32u l=0.5u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u   $ wide and short to hold kg low; XMKB still runs in triode at ss_cold and 1.62 V, about 3 nA
XMK ni kg vcm vss sg13_hv_nmos w=32u l=0.5u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u   $ permanent DC path, about 3 to 12 MOhm over corners, high-pass far below the crossing

* AMPLIFIER
XMTL tail n2 vss vss sg13_hv_nmos w=32u l=2u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u   $ 4:1 of XMN2, 1.8 to 2.2 uA over corners; wide for 60 mV of headroom at 1.62 V
XMA1 vin ni tail vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMA2 out vcm tail vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ output opposite the input, so non-inverting
XML1 out enb l1 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ triode load, three replica units, K about 2 at the crossing
XML2 l1 enb l2 vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3 l2 enb vin vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
