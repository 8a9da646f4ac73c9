LDO loop gain at VOUT by Tian's method
.include ldo_probed.spice
.param iload=0.5m ncg=1

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
RIN vsup vin 0.5
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* ENABLES HELD BY THE LATCH INPUTS
* ncg=0 holds the NCC input, as during the wake before en_ncg.
VSET son 0 {vcore}
VNCG sncg 0 {vcore * ncg}
VNCGR rncg 0 {vcore * (1 - ncg)}
RSB son sb 1k
RSS son ss 1k
RSN sncg sn 1k
RRN rncg rn 1k

XDUT vin 0 vref drain vout gate gate sb 0 ss 0 sn rn ldo_probed
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = {iload} * min(1, max(v(vl), 0) / 0.1)

* PROBES AT VOUT
VTIAN vout drain dc 0 ac 1
ITIAN 0 vout dc 0 ac 0

.nodeset v(xdut.en_bias)={vdd} v(xdut.en_ss)={vdd} v(vout)=1.2 v(xdut.vbp)={vdd - 0.8} v(xdut.vbn)=0.75 v(gate)={vdd - 0.8}

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
op
let vout_mv = v(vout) * 1000
echo "vout_mv = $&vout_mv"

* An operating point that is not settled can leave VOUT off by more than the offset can.
* The probes' files are then not written, so the run gives no figure.
if abs(vout_mv - 1200) > 36
  echo "error: VOUT of the operating point is $&vout_mv mV"
  quit 1
end

* The NCC input sits behind its high-resistance path, and unsettled it would give a margin
* without negative capacitance. The drawn core is simulated flat (xncc/ni is xncc_ni), while
* the comparison core of the UGF ratio stays schematic, so the name is looked up first. The
* test is quoted and read into a vector, because an if substitutes variables before the run.
set extracted = "$?&xdut.xcore.xncc_ni"
let extracted = $extracted
if extracted
  let ncc_in_dev_mv = abs(v(xdut.xcore.xncc_ni) - v(xdut.xcore.xncc_vcm)) * 1000
else
  let ncc_in_dev_mv = abs(v(xdut.xcore.xncc.ni) - v(xdut.xcore.xncc.vcm)) * 1000
end
echo "ncc_in_dev_mv = $&ncc_in_dev_mv"
* Inverted, so that a missing figure ends the run as well.
if ncc_in_dev_mv <= 10
else
  echo "error: the NCC input of the operating point is $&ncc_in_dev_mv mV off its bias"
  quit 1
end

* Every analysis solves its own operating point, and a later one can land elsewhere than the
* first, with the NCC bias dead. reset makes each start from scratch like the first.
reset
ac dec 40 10 1g
wrdata tian_v.txt v(vout) i(vtian)
reset
alter vtian acmag=0
alter itian acmag=1
ac dec 40 10 1g
wrdata tian_i.txt v(vout) i(vtian)
.endc
.end
