LDO NCC input after settled load changes from 0.5 to 5 mA and back
.include ../cells/ldo_top.spice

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

* LOAD PROGRAMME, ONE VOLT A AMPERE
VPROG prog 0 pwl(0 0.5m 10u 0.5m 10.05u 5m 200u 5m 200.05u 0.5m 400u 0.5m)
VLS vout vl 0
BLOAD vl 0 i = v(prog) * min(1, max(v(vl), 0) / 0.1)

.nodeset v(xdut.en_bias)={vdd} v(xdut.en_ss)={vdd} v(xdut.en_ncg)={vdd} v(vout)=1.2

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
* The drawn core is simulated flat, so its inner nets carry the extracted names (xncc/ni is xncc_ni).
save v(vout) v(xdut.gate) v(xdut.xcore.xncc_ni) v(xdut.xcore.xncc_vcm)
tran 20n 400u
meas tran gate_step pp v(xdut.gate) from=5u to=400u
let gate_step_mv = gate_step * 1000
echo "gate_step_mv = $&gate_step_mv"
meas tran ni_peak max v(xdut.xcore.xncc_ni) from=5u to=400u
meas tran ni_low min v(xdut.xcore.xncc_ni) from=5u to=400u
meas tran ni_end avg v(xdut.xcore.xncc_ni) from=190u to=200u
meas tran vcm_end avg v(xdut.xcore.xncc_vcm) from=190u to=200u
let ncc_in_excursion_mv = max(abs(ni_peak - vcm_end), abs(ni_low - vcm_end)) * 1000
echo "ncc_in_excursion_mv = $&ncc_in_excursion_mv"
meas tran ni_back avg v(xdut.xcore.xncc_ni) from=390u to=400u
meas tran vcm_back avg v(xdut.xcore.xncc_vcm) from=390u to=400u
let ncc_in_dev_mv = max(abs(ni_end - vcm_end), abs(ni_back - vcm_back)) * 1000
echo "ncc_in_dev_mv = $&ncc_in_dev_mv"

* recovery after the release, to 10 mV of the bias
let away = (abs(v(xdut.xcore.xncc_ni) - v(xdut.xcore.xncc_vcm)) gt 0.01) * (time gt 200u)
let ncc_in_back_us = (vecmax(time * away) - 200u) * 1e6
echo "ncc_in_back_us = $&ncc_in_back_us"
.endc
.end
