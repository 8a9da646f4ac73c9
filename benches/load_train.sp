LDO load train, 0.5 mA to a heavier load and back in 50 ns edges, 50 % duty, from the settled state
.include ../cells/ldo_top.spice
.param iheavy=5m period=1u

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

* LOAD TRAIN, ONE VOLT A AMPERE
* 1 us at 0.5 mA, then 30 us of train. The high part lasts half a period from the start of the
* rising edge to the start of the falling one.
VPROG prog 0 pulse(0.5m {iheavy} 1u 50n 50n {period / 2 - 50n} {period})
VLS vout vl 0
BLOAD vl 0 i = v(prog) * min(1, max(v(vl), 0) / 0.1)

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
tran 2n 31u
meas tran vsettled avg v(vout) from=0 to=1u
meas tran vmean avg v(vout) from=21u to=31u
meas tran vstart avg v(vout) from=1u to=5u
meas tran vlow min v(vout) from=1u to=31u
meas tran vhigh max v(vout) from=1u to=31u
let settled_mv = vsettled * 1000
let train_vout_mean_mv = vmean * 1000
let train_vout_mean_start_mv = vstart * 1000
let train_vout_min_mv = vlow * 1000
let train_vout_max_mv = vhigh * 1000
echo "settled_mv = $&settled_mv"
echo "train_vout_mean_mv = $&train_vout_mean_mv"
echo "train_vout_mean_start_mv = $&train_vout_mean_start_mv"
echo "train_vout_min_mv = $&train_vout_min_mv"
echo "train_vout_max_mv = $&train_vout_max_mv"
.endc
.end
