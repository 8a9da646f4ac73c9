LDO ground current at 0.5 mA load, from a settled transient
.include ../cells/ldo_top.spice
.param iload=0.5m

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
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

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
tran 10n 40u
meas tran iin avg i(vin) from=30u to=40u
meas tran vo avg v(vout) from=30u to=40u
meas tran il avg i(vls) from=30u to=40u
let ignd_ua = (-iin - il) * 1e6
echo "ignd_ua = $&ignd_ua"
let vout_mv = vo * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
