.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
XEA vin vss vbp vbn en ncgb ncg vref vfb vramp n1 gate ldo_ea
XNCC vin vss en enb ncg ncgb nccin ncout ldo_ncc

* COMPENSATION
XCM n1 vout cap_cmim w=56u l=56u   $ Cm
XCN ncout gate cap_cmim w=8u l=8u   $ CN

* TRANSIENT ASSIST
XAS vin vss vbp vbn ncg ncgb vout n1 gate ldo_assist
.ends
