LDO recovery from a VIN dip to 1.0 V for 1 us at 5 mA, enables held by the latch inputs
.include ../cells/ldo_top.spice
.param iload=5m

* SUPPLIES AND REFERENCE
VIN vsup 0 pwl(0 {vdd} 10u {vdd} 10.05u 1.0 11.05u 1.0 11.1u {vdd})
RIN vsup vin 0.5
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* ENABLES HELD BY THE LATCH INPUTS
VSET son 0 {vcore}
RSB son sb 1k
RSS son ss 1k
RSN son sn 1k

XDUT vin vout 0 vref sb 0 ss 0 sn 0 ldo_top
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = {iload} * min(1, max(v(vl), 0) / 0.1)

.nodeset v(xdut.en_bias)={vdd} v(xdut.en_ss)={vdd} v(xdut.en_ncg)={vdd} v(vout)=1.2

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
save v(vout) v(vin) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 5n 60u
meas tran vset avg v(vout) from=5u to=10u
meas tran ibias_before avg @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] from=5u to=10u
meas tran vdip min v(vout) from=10u to=20u
let vout_dip_mv = vdip * 1000
echo "vout_dip_mv = $&vout_dip_mv"

* AFTER THE DIP
* VIN is back at 11.1 us. The output is read 20 us later, which leaves room for the weak
* start-up of the bias and for the loop to pull VOUT back.
meas tran vafter find v(vout) at=31.1u
let vout_err_after_pct = (vafter - vset) / vset * 100
echo "vout_err_after_pct = $&vout_err_after_pct"
meas tran ibias_after avg @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] from=55u to=60u
let ibias_before_ua = ibias_before * 1e6
let ibias_after_ua = ibias_after * 1e6
echo "ibias_before_ua = $&ibias_before_ua"
echo "ibias_after_ua = $&ibias_after_ua"

* last moment outside 2 % of the output before the dip
let outside = abs(v(vout) - vset) gt (0.02 * vset)
let t_out = time * outside
let t_recover_us = (vecmax(t_out) - 11.1u) * 1e6
echo "t_recover_us = $&t_recover_us"
.endc
.end
