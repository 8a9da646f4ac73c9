LDO wake from EN under the sequencer, 8 MHz clock
.include ../cells/ldo_top.spice
.include seq_harness.spice
.param iload=5m

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
RIN vsup vin 0.5
VCORES vcores 0 {vcore}
RCORE vcores vcore 10
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* CORE-DOMAIN INPUTS
VCLK clks 0 pulse(0 {vcore} 0 1n 1n 61.5n 125n)
VEN ens 0 pwl(0 0 2.0625u 0 2.0645u {vcore})
VRST rsts 0 pwl(0 0 1u 0 1.002u {vcore})
RCLK clks clk 1k
REN ens en 1k
RRST rsts rst_n 1k

XSEQ vcore 0 clk en rst_n sb rb ss rs sn rn pg seq_harness
XDUT vin vout 0 vref sb rb ss rs sn rn ldo_top
CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = {iload} * min(1, max(v(vl), 0) / 0.1)

* The latches hold either state at the operating point, so the run starts from the reset one,
* as after a power-up.
.nodeset v(xdut.en_bias)=0 v(xdut.en_ss)=0 v(xdut.en_ncg)=0 v(vout)=0

.control
* The drawn core is simulated flat, so its inner nets carry the extracted names (xncc/ni is xncc_ni).
save v(vout) v(en) v(pg) v(xdut.xcore.xncc_ni) v(xdut.xcore.xncc_vcm)
tran 2n 14u
meas tran t_en when v(en)=0.6 rise=1
meas tran t_pg when v(pg)=0.5 rise=1
meas tran vfinal avg v(vout) from=12u to=14u

* last moment outside 2 % of the final output
let outside = abs(v(vout) - vfinal) gt (0.02 * vfinal)
let t_out = time * outside
let t_wake_us = (vecmax(t_out) - t_en) * 1e6
echo "t_wake_us = $&t_wake_us"

let pg_margin_us = (t_pg - t_en) * 1e6 - t_wake_us
echo "pg_margin_us = $&pg_margin_us"
meas tran vout_pg find v(vout) at=t_pg
let vout_pg_pct = (vout_pg - vfinal) / vfinal * 100
echo "vout_pg_pct = $&vout_pg_pct"
meas tran ni_pg find v(xdut.xcore.xncc_ni) at=t_pg
meas tran vcm_pg find v(xdut.xcore.xncc_vcm) at=t_pg
let ncc_in_dev_mv = abs(ni_pg - vcm_pg) * 1000
echo "ncc_in_dev_mv = $&ncc_in_dev_mv"
meas tran vpeak max v(vout) from=t_en to=14u
let overshoot_mv = (vpeak - vfinal) * 1000
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
