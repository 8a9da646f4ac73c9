.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
X43 n1 vout cap_cmim l=56u w=56u
X203 ncout gate cap_cmim l=8u w=8u
Cw0 n1 stray_net 1e-15
.ends
