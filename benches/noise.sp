LDO output noise, 10 Hz to 1 MHz, at 0.5 mA
.include ../cells/ldo_top.spice
.param iload=0.5m

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
RIN vsup vin 0.5
VREFS vrefs 0 dc 0.5 ac 1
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
noise v(vout) vrefs dec 20 10 1meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
