LDO power-down input current, enables reset, from a settled transient
.include ../cells/ldo_top.spice

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
RIN vsup vin 0.5
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* LATCHES RESET, CORE DOMAIN UP
VRST roff 0 {vcore}
RRB roff rb 1k
RRS roff rs 1k
RRN roff rn 1k

XDUT vin vout 0 vref 0 rb 0 rs 0 rn ldo_top
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = 0.5m * min(1, max(v(vl), 0) / 0.1)

.control
tran 10n 40u
meas tran iin avg i(vin) from=30u to=40u
let ivin_na = -iin * 1e9
echo "ivin_na = $&ivin_na"
meas tran vo avg v(vout) from=30u to=40u
let vout_off_mv = vo * 1000
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
