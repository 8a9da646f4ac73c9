.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
XEA vin vss vbp vbn en ncgb ncg vref vfb vramp n1 gate ldo_ea
XNCC vin vss en enb ncg ncgb nccin ncout ldo_ncc

* COMPENSATION
XCM n1 vout cap_cmim w=48u l=48u   $ Cm, 3.5 pF, sets the damping at 0.5 mA; top plate on n1, bottom plate on VOUT
XCN ncout gate cap_cmim w=14u l=14u   $ CN, 0.3 pF, held under the NCC margin at ff_hot; top plate on the NCC output, bottom plate on the gate

.ends
