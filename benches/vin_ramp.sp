LDO powering up with the core domain off: VIN ramps with VCORE at 0
.include ../cells/ldo_top.spice

* SUPPLIES AND REFERENCE
VIN vsup 0 pwl(0 0 10u {vdd})
RIN vsup vin 0.5
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* CORE-DOMAIN DRIVERS
* The core is off, so every kit inverter has neither supply nor input.
VCORE vcore 0 0
RCOREOFF core_off 0 1k
XINVSB sb core_off vcore 0 sg13g2_inv_1
XINVRB rb core_off vcore 0 sg13g2_inv_1
XINVSS ss core_off vcore 0 sg13g2_inv_1
XINVRS rs core_off vcore 0 sg13g2_inv_1
XINVSN sn core_off vcore 0 sg13g2_inv_1
XINVRN rn core_off vcore 0 sg13g2_inv_1

XDUT vin vout 0 vref sb rb ss rs sn rn ldo_top
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = 0.5m * min(1, max(v(vl), 0) / 0.1)

.control
save v(vin) v(vout) i(vin) v(xdut.en_bias) v(xdut.en_ss) v(xdut.en_ncg)
tran 10n 60u
meas tran vin_end find v(vin) at=60u
meas tran q_bias find v(xdut.en_bias) at=60u
meas tran q_ss find v(xdut.en_ss) at=60u
meas tran q_ncg find v(xdut.en_ncg) at=60u
let enables_on = (q_bias gt 0.5 * vin_end) + (q_ss gt 0.5 * vin_end) + (q_ncg gt 0.5 * vin_end)
echo "enables_on = $&enables_on"
meas tran iin avg i(vin) from=50u to=60u
let ivin_na = -iin * 1e9
echo "ivin_na = $&ivin_na"
meas tran vmax max v(vout) from=0 to=60u
let vout_max_mv = vmax * 1000
echo "vout_max_mv = $&vout_max_mv"
.endc
.end
