LDO load steps, 0.5 to 1 mA and 0.5 to 5 mA in 50 ns, and their releases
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
* The repeat step returns to 0.5 mA 10 us before the full step, so that the full step starts from
* the light end of the range.
VPROG prog 0 pwl(0 0.5m 30u 0.5m 30.05u 1m 33u 1m 33.05u 0.5m 36u 0.5m 36.05u 1m 40u 1m 40.05u 0.5m
+ 50u 0.5m 50.05u 5m 70u 5m 70.05u 0.5m 100u 0.5m)
VLS vout vl 0
BLOAD vl 0 i = v(prog) * min(1, max(v(vl), 0) / 0.1)

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
tran 5n 100u
meas tran vset avg v(vout) from=25u to=30u
meas tran vmin min v(vout) from=30u to=33u
let undershoot_mv = (vset - vmin) * 1000
echo "undershoot_mv = $&undershoot_mv"

* the same step again 3 us after a return to 0.5 mA, with the NCC input not yet restored
meas tran vmin2 min v(vout) from=36u to=40u
let repeat_undershoot_mv = (vset - vmin2) * 1000
echo "repeat_undershoot_mv = $&repeat_undershoot_mv"
meas tran vlow avg v(vout) from=65u to=70u
meas tran vpeak max v(vout) from=70u to=85u
meas tran vend avg v(vout) from=95u to=100u
let release_overshoot_mv = (vpeak - vend) * 1000
echo "release_overshoot_mv = $&release_overshoot_mv"

* RINGING OF THE RELEASE
* Taken from the release edge, past the first peak, as the swing below the final level.
meas tran tpeak max_at v(vout) from=70u to=85u
meas tran vdip min v(vout) from=$&tpeak to=95u
let release_ring_mv = (vend - vdip) * 1000
echo "release_ring_mv = $&release_ring_mv"

* FULL STEP AND RELEASE EXTREMES
meas tran full_low min v(vout) from=50u to=100u
meas tran full_high max v(vout) from=50u to=100u
let full_step_vout_min_mv = full_low * 1000
let full_step_vout_max_mv = full_high * 1000
echo "full_step_vout_min_mv = $&full_step_vout_min_mv"
echo "full_step_vout_max_mv = $&full_step_vout_max_mv"
meas tran step_low min v(vout) from=50u to=70u
meas tran step_high max v(vout) from=50u to=70u
meas tran release_low min v(vout) from=70u to=100u
meas tran release_high max v(vout) from=70u to=100u
let step_vout_min_mv = step_low * 1000
let step_vout_max_mv = step_high * 1000
let release_vout_min_mv = release_low * 1000
let release_vout_max_mv = release_high * 1000
echo "step_vout_min_mv = $&step_vout_min_mv"
echo "step_vout_max_mv = $&step_vout_max_mv"
echo "release_vout_min_mv = $&release_vout_min_mv"
echo "release_vout_max_mv = $&release_vout_max_mv"

* SETTLING AFTER THE FULL STEPS
* From 0.5 to 5 us after each edge's start, past the first dip or peak.
meas tran step_tail_low min v(vout) from=50.5u to=55u
meas tran release_tail_high max v(vout) from=70.5u to=75u
let step_tail_min_mv = step_tail_low * 1000
let release_tail_max_mv = release_tail_high * 1000
echo "step_tail_min_mv = $&step_tail_min_mv"
echo "release_tail_max_mv = $&release_tail_max_mv"

* GATE TRAVEL ON THE FULL STEPS
* Time from the edge's start until the gate first reaches 90 % of its way from the settled level
* before the edge to the settled level after it.
meas tran gate_light avg v(xdut.gate) from=45u to=50u
meas tran gate_heavy avg v(xdut.gate) from=65u to=70u
meas tran gate_back avg v(xdut.gate) from=95u to=100u
let gate_step90 = gate_light + 0.9 * (gate_heavy - gate_light)
let gate_release90 = gate_heavy + 0.9 * (gate_back - gate_heavy)
meas tran t_step90 when v(xdut.gate)=$&gate_step90 cross=1 td=50u
meas tran t_release90 when v(xdut.gate)=$&gate_release90 cross=1 td=70u
let gate_step_t90_ns = (t_step90 - 50u) * 1e9
let gate_release_t90_ns = (t_release90 - 70u) * 1e9
echo "gate_step_t90_ns = $&gate_step_t90_ns"
echo "gate_release_t90_ns = $&gate_release_t90_ns"
.endc
.end
