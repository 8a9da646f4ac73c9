LDO negative-capacitance local loop, broken at the NCC input
.include ldo_probed.spice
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

XDUT vin 0 vref drain vout gate nccin sb 0 ss 0 sn 0 ldo_probed
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = {iload} * min(1, max(v(vl), 0) / 0.1)

* PROBES AT VOUT AND AT THE NCC INPUT
VTIAN vout drain dc 0 ac 1
ITIAN 0 vout dc 0 ac 0
VNCC nccin gate dc 0 ac 0

.nodeset v(xdut.en_bias)={vdd} v(xdut.en_ss)={vdd} v(xdut.en_ncg)={vdd} v(vout)=1.2

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
op
let vout_mv = v(vout) * 1000
echo "vout_mv = $&vout_mv"

* An operating point that is not settled can leave VOUT off by more than the offset can.
* The same holds for the NCC input behind its high-resistance path. The probes' files are then
* not written, so the run gives no figure.
* The drawn core is simulated flat, so its inner nets carry the extracted names (xncc/ni is xncc_ni).
let ncc_in_dev_mv = abs(v(xdut.xcore.xncc_ni) - v(xdut.xcore.xncc_vcm)) * 1000
echo "ncc_in_dev_mv = $&ncc_in_dev_mv"
if (abs(vout_mv - 1200) > 36) | (ncc_in_dev_mv > 10)
  echo "error: the operating point is unsettled, VOUT $&vout_mv mV, NCC input $&ncc_in_dev_mv mV off its bias"
  quit 1
end

* Every analysis solves its own operating point, which can land elsewhere than the one checked
* above, with the NCC bias dead. reset makes each start from scratch like the first.

* MAIN LOOP BY TIAN'S METHOD
reset
ac dec 40 10 1g
wrdata tian_v.txt v(vout) i(vtian)
reset
alter vtian acmag=0
alter itian acmag=1
ac dec 40 10 1g
wrdata tian_i.txt v(vout) i(vtian)

* NCC LOOP BROKEN AT ITS INPUT
reset
alter vtian acmag=0
alter vncc acmag=1
ac dec 40 10 1g
wrdata ncc_loop.txt v(nccin) v(gate)
wrdata ncc_gain.txt v(nccin) v(xdut.xcore.ncout)
.endc
.end
