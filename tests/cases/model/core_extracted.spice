* ldo_core, extracted by Magic
.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
X0 vss vss vss vss sg13_hv_nmos ad=0.544p pd=3.88u as=1.30803n ps=3.88009m w=1.6u l=8u pre_layout=0
X30 n1 en vin vin sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X43 n1 vout cap_cmim l=56u w=56u
X203 ncout gate cap_cmim l=8u
+ w=8u
X220 xncc_ni nccin cap_cmim l=26u w=26u
X231 xas_fs vout cap_cmim l=36u w=36u
Cw0 en enb 4.28058e-15
Cw1 n1 vout 5.07821e-15
Cw2 gate vss 1.2e-14
Cw3 xea_fl vss 74.5f
Cw4 xea_d1 n1 2.0e-15
Cw5 nccin ncout 1.5e-15
Cw6 xncc_ni xea_fr 0.3f
Cw7 xas_fg n1 1.1f
.ends
