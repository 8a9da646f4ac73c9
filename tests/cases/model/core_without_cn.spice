.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
X43 n1 vout cap_cmim l=56u w=56u
Cw0 n1 vss 1e-15
.ends
