LDO power-down input current after a wake, latches set and then reset through their inputs
.include ../cells/ldo_top.spice

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
RIN vsup vin 0.5
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* LATCH INPUTS
* All three latches are set at 1 us and reset at 15 us, as the sequencer does, with 2 ns edges
* through 1 kOhm. The boost is then off and every bias node has left its power-down level.
VSET son 0 pwl(0 0 1u 0 1.002u {vcore} 1.2u {vcore} 1.202u 0)
VRES roff 0 pwl(0 0 15u 0 15.002u {vcore} 15.2u {vcore} 15.202u 0)
RSB son sb 1k
RSS son ss 1k
RSN son sn 1k
RRB roff rb 1k
RRS roff rs 1k
RRN roff rn 1k

XDUT vin vout 0 vref sb rb ss rs sn rn ldo_top
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = 0.5m * min(1, max(v(vl), 0) / 0.1)

.nodeset v(xdut.en_bias)=0 v(xdut.en_ss)=0 v(xdut.en_ncg)=0 v(vout)=0

.control
save v(vout) i(vin)
tran 10n 55u
meas tran von avg v(vout) from=13u to=15u
let vout_on_mv = von * 1000
echo "vout_on_mv = $&vout_on_mv"
meas tran iin avg i(vin) from=45u to=55u
let ivin_na = -iin * 1e9
echo "ivin_na = $&ivin_na"
.endc
.end
