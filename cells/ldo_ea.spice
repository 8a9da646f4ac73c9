.subckt ldo_ea vin vss vbp vbn en boost boostb vref vfb vramp n1 gate
* TAIL
XMT ts vbp vin vin sg13_hv_pmos w=6u l=4u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u   $ three units, 1.5 uA, keeps gm1 at the first cut's 15 uS

* WAKE BOOST
* While the NCC input is held (boost high), stage 1 runs at over three times its current, so that n1
* and VOUT slew through Cm fast enough to follow the soft-start ramp. The slew of n1 is limited to
* twice the cascode current, so the boost adds cascodes at the same density as XMCL and XMCR, which
* keeps fl and fr where they are. The boost sinks have their own bias diode, because their switched
* drains would otherwise kick vs and the main sinks at the end of the boost.
XMTB tb vbp vin vin sg13_hv_pmos w=14u l=4u ng=7 as=4.76p ad=4.76p ps=32.76u pd=32.76u   $ seven more units, 3.5 uA
XMTS ts boostb tb vin sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSBB vsb vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSDB vsb vsb vss vss sg13_hv_nmos w=1.6u l=8u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ as XMSD
XMSLB flb vsb vss vss sg13_hv_nmos w=12.8u l=8u ng=8 as=4.352p ad=4.352p ps=31.04u pd=31.04u   $ 4 uA, the boost pair current plus 2 uA of cascode current
XMSLS fl boost flb vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSRB frb vsb vss vss sg13_hv_nmos w=12.8u l=8u ng=8 as=4.352p ad=4.352p ps=31.04u pd=31.04u
XMSRS fr boost frb vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLB d1 vcnb fl vss sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u   $ twelve times XMCL
XMCRB n1 vcnb fr vss sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XMCP vcnb boostb vcn vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ boost cascode gates at vcn, or at VSS
XMCN vcnb boostb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LARGE-ERROR PULL-DOWN
* A second pair compares vfb with VREF and the ramp whenever the bias runs.
* Its vfb side pulls n1 down only beyond three fifths of its tail, that is while VOUT lags by some
* tens of millivolts (a wake, a full load step, a VIN dip), so Cm no longer sets the slew there.
* In regulation it stays below threshold.
XMBT bt vbp vin vin sg13_hv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u   $ five units, 2.5 uA
XMBS bs vss bt vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ always on, so that the pull-down also speeds the recovery from full load steps
XMB1 bx vfb bs bs sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMB2 vss vref bs bs sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMB3 vss vramp bs bs sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMBK bx vbn vss vss sg13_hv_nmos w=3u l=4u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u   $ three units, the threshold
XMBD bx bx vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBM n1 bx vss vss sg13_hv_nmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u   $ twelve times XMBD

* n1 preset. n1 rests at VIN in power-down. While the boost is on, XMPC clamps it to one Vsg of XMPA
* below VIN, a replica of XMG at about a seventh of its light-load density, so that n1 waits for the
* ramp a little above its light-load level rather than 0.8 V or more. Once n1 regulates, XMPC carries
* only a few nanoamps.
XMPA pa pa vin vin sg13_hv_pmos w=22u l=2u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u   $ XMG's L, 0.25 uA
XMPB pb pb pa pa sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPK pb vbn pks vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ half a unit
XMPS1 pks boost vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC pcs pb n1 n1 sg13_hv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u   $ four times XMPB
XMPS2 pcs boost vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPBU pb en vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ boost is high in power-down too, so pb goes to VIN there and XMPC stays off
XMPBO pb boost vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pb would float once the boost ends, with XMPC half on

* INPUT PAIR
XM1 fl vfb ts ts sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u   $ weak inversion, gm/ID 20 at tt and 17 at 85 C, 80 um2 for matching
XM2 fr vref ts ts sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
XM3 fr vramp ts ts sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u   $ soft-start input, the same as XM2

* FOLDING SINKS
XMSB vs vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one unit into the sink diode
XMSD vs vs vss vss sg13_hv_nmos w=1.6u l=8u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ strong inversion, gm/ID 6 to 9, Vdsat 0.2 to 0.27 V
XMSL fl vs vss vss sg13_hv_nmos w=3u l=8u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u   $ 0.94 uA, 1.25 times the pair's current, gm below half the pair's
XMSR fr vs vss vss sg13_hv_nmos w=3u l=8u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* CASCODES
XMCL d1 vcn fl vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.2 uA, weak inversion
XMCR n1 vcn fr vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB vcn vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCD vcn vcn vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long diode sets the sinks 70 mV or more above Vdsat

* MIRROR LOAD
XMMD d1 d1 vin vin sg13_hv_pmos w=8u l=3u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ long, and wide enough to keep d1 up at boost current with ss, 85 C and fast resistors
XMMO n1 d1 vin vin sg13_hv_pmos w=8u l=3u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* STAGE 2
XMG d2 n1 vin vin sg13_hv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u   $ 1.3 uA at 0.5 mA load; wide, so that n1 leaves XMCR its headroom at ss, 85 C, 1.62 V and 5 mA
XMND d2 d2 vss vss sg13_hv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMNS gate d2 vss vss sg13_hv_nmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=34.72u pd=34.72u   $ 1:2, stays saturated with the gate at 0.25 V
XMPU gate vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.5 uA pull-up; more raises A2 and the UGF, and Q with them
XMR gate gate vin vin sg13_hv_pmos w=2.34u l=0.45u ng=1 as=0.8p ad=0.8p ps=5.36u pd=5.36u   $ pass replica, 1:240 of the 560 um pass device

* POWER-DOWN
XMOFF n1 en vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ n1 floats with stage 1 off, and XMG would then pull the gate down

.ends
