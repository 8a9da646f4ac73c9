.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
XEA vin vss vbp vbn en ncgb ncg vref vfb vramp n1 gate ldo_ea
XNCC vin vss en enb ncg ncgb nccin ncout ldo_ncc

* COMPENSATION
XCM n1 vout cap_cmim w=56u l=56u   $ Cm, 4.7 pF; more barely lowers Q and slows the recovery from full load steps; top plate on n1, bottom plate on VOUT
XCN ncout gate cap_cmim w=8u l=8u   $ CN, 0.1 pF, more raises Q through the NCC lag; top plate on the NCC output, bottom plate on the gate

* TRANSIENT ASSIST
XAS vin vss vbp vbn en enb ncg ncgb vout n1 gate ldo_assist

.ends
