* ldo_core, extracted by Magic
.subckt ldo_core vin vss vfb vref ncg en
X0 n1 ncg vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 n1 vout cap_cmim l=56u
+ w=56u
Cw0 n1 vss 20e-15
Cw1 ncg n1 3e-15
Cw2 n1 ncg 1.5f
Cw3 vin n1 0.5e-15
Cw4 n1 n1 9e-15
Cw5 vfb vref 12e-15
Cw6 vss vfb 2.5e-15
Cw7 ncg en 4e-15
.ends ldo_core
