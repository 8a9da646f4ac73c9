.subckt ldo_ea vin vss vbp vbn en boost boostb vref vfb vramp n1 gate
* TAIL
XMT ts vbp vin vin sg13_hv_pmos w=16u l=4u ng=8 as=5.44p ad=5.44p ps=36.72u pd=36.72u   $ eight bias units, 4 uA, sets the slew of VOUT through Cm

* WAKE BOOST
* While the NCC input is held (boost high), stage 1 runs at three times its current, so that n1 and
* VOUT slew through Cm fast enough to follow the soft-start ramp.
XMTB tb vbp vin vin sg13_hv_pmos w=32u l=4u ng=16 as=10.88p ad=10.88p ps=72.72u pd=72.72u   $ sixteen more units, 8 uA
XMTS ts boostb tb vin sg13_hv_pmos w=8u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSLB flb vbn vss vss sg13_hv_nmos w=12u l=4u ng=12 as=4.08p ad=4.08p ps=32.16u pd=32.16u   $ twelve more units a side
XMSLS fl boost flb vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSRB frb vbn vss vss sg13_hv_nmos w=12u l=4u ng=12 as=4.08p ad=4.08p ps=32.16u pd=32.16u
XMSRS fr boost frb vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
XM1 fl vfb ts ts sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u   $ 40 um2 for 4 mV 3-sigma offset
XM2 fr vref ts ts sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XM3 fr vramp ts ts sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u   $ soft-start input beside VREF

* FOLDING SINKS
XMSL fl vbn vss vss sg13_hv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u   $ six bias units, 3 uA
XMSR fr vbn vss vss sg13_hv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u

* CASCODES
XMCL d1 vcn fl vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCR n1 vcn fr vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCB vcn vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one unit into the cascode diode
XMCD vcn vcn vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ weak diode puts 0.25 V across the sinks

* MIRROR LOAD
XMMD d1 d1 vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same L and density as XMG
XMMO n1 d1 vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STAGE 2
XMG d2 n1 vin vin sg13_hv_pmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u   $ six mirror units, 3 uA at 0.5 mA load
XMND d2 d2 vss vss sg13_hv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMNS gate d2 vss vss sg13_hv_nmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=34.72u pd=34.72u   $ 1:2, stays saturated with the gate at 0.25 V
XMPU gate vbp vin vin sg13_hv_pmos w=16u l=4u ng=8 as=5.44p ad=5.44p ps=36.72u pd=36.72u   $ 4 uA pull-up, raises A2 to about 3 at 0.5 mA
XMR gate gate vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ pass replica, 1:240

* POWER-DOWN
XMOFF n1 en vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ n1 floats with stage 1 off, and XMG would then pull the gate down

.ends
