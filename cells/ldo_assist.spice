.subckt ldo_assist vin vss vbp vbn en enb ncg ncgb vout n1 gate
* Each side senses VOUT's slope as the current of a sense MIM into a common-gate device biased at
* one unit. Only the part above the threshold source reaches the mirrors, so in regulation the
* outputs carry no current and add no transconductance to the loop. The gate is kicked for the
* fast part of a step and n1, where Cm holds the state, is pulled with it through XCK.

* FALL SENSE
XCSF fs vout cap_cmim w=42u l=42u   $ 2.6 pF, 12 uA at the 4.5 mV/ns of a full step; top plate on the sense node, bottom plate on VOUT
XMFC fd vbn fs vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ weak inversion at the unit current, so that fs moves little before the threshold
XMFQ fs vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ NMOS unit, 0.5 uA; less slows the onset, more costs quiescent current

* FALL THRESHOLD AND GAIN
* The threshold must stay above the sense bias in every mismatch sample. If it fell below, the
* difference would reach n1 as a DC current 32 times larger, beyond what stage 1 can cancel.
* The ratio of 1.5 has a sigma of about 0.09 over mismatch at ss_cold.
XMFT fd vbp vin vin sg13_hv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ 1.5 units, so 0.25 uA of sense current (0.09 mV/ns) passes before XMFD turns on
XMFD fd fd vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFM fg fd vin vin sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ 1:4, the gain ahead of the output diode keeps fg fast
XMFN fg fg vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFB fg vbn vss vss sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ about 0.13 uA, ends the diode's slow tail after an event
XMFO k fg vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ 1:8 into n1 through XCK; twice this pulls n1 past its heavy-load level, and VOUT overshoots to 1.27 V after the step
XMFG gate fg vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ 1:8 into the gate, which the replica turns into 240 times as much pass current
XMFX fg ncgb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ off until en_ncg

* RISE SENSE
XCSR rs vout cap_cmim w=42u l=42u   $ as XCSF; top plate on the sense node, bottom plate on VOUT
XMRC rd vbp rs vin sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ weak inversion at the unit current
XMRQ rs vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ PMOS unit, 0.5 uA

* RISE THRESHOLD AND GAIN
XMRT rd vbn vss vss sg13_hv_nmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.5 units, as XMFT
XMRD rd rd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRM rg rd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1:4
XMRP rg rg vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRB rg vbp vin vin sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XMFB
XMRO k rg vin vin sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u   $ 1:4 into n1 through XCK; more lifts n1 past its light-load level and the fall side answers
XMRG gate rg vin vin sg13_hv_pmos w=16u l=0.45u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u   $ 1:8 into the gate, whose replica pull-up fades as the gate rises
XMRX rg ncg vin vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ off until en_ncg

* N1 COUPLING
* The two sides' charges never balance exactly, and stage 1 can return only about 0.15 uA of
* average current into n1 within the output error. The outputs therefore drive k, and k reaches
* n1 only through XCK, so that a train of load edges leaves no net charge on n1. From en_ncg on,
* XMKN and XMKP return k to the gate's level, over microseconds at most corners and tens of
* microseconds at the weakest, and whatever the sides leave over flows into the gate, where the
* loop takes it out.
* In power-down XMKHN and XMKHP hold k at the gate, which sits at VIN with n1. Through the wake k
* floats and rides on n1, because any current between k and the gate would reach n1 through XCK
* and lift VOUT at the end of the soft start.
XCK n1 k cap_cmim w=41u l=41u   $ 2.5 pF, the 1.2 pC that n1 moves on a full step within 0.5 V of k; top plate on n1, bottom plate on k
XMKN k ncg gate vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ a transmission gate with XMKP, so that one of them conducts wherever the gate sits
XMKP k ncgb gate vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 13 nA to 1.3 uA with k 0.3 V from the gate, over corners and VIN
XMKHN k enb gate vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKHP k en gate vin sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
