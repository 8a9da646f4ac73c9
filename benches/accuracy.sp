LDO output error, operating point with the enables held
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

* The latches and both bias loops have a second, dead solution, so these guesses start the
* solver on the live one.
.nodeset v(xdut.en_bias)={vdd} v(xdut.en_ss)={vdd} v(xdut.en_ncg)={vdd} v(vout)=1.2

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
op
let ibias_ua = -i(vin) * 1e6 - i(vls) * 1e6
let n1_v = v(xdut.xcore.n1)
echo "ibias_ua = $&ibias_ua"
echo "n1_v = $&n1_v"

* A dead bias (a few uA of ground current instead of about 20) leaves the output unregulated,
* wherever it happens to sit. Such a sample prints an error of 100 % so that the row fails on it
* instead of losing it.
if ibias_ua > 5
  let vout_err_pct = (v(vout) - 1.2) / 1.2 * 100
else
  echo "bias dead: $&ibias_ua uA of ground current"
  let vout_err_pct = 100
end
echo "vout_err_pct = $&vout_err_pct"
.endc
.end
