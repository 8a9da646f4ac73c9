LDO whole circuit under its sequencer: wake, load steps, core reset, core supply loss, power-down
.include ../cells/ldo_top.spice
.include seq_harness.spice

* SUPPLIES AND REFERENCE
VIN vsup 0 pwl(0 0 1u {vdd})
RIN vsup vin 0.5
VCORES vcores 0 pwl(0 0 1u {vcore} 30u {vcore} 30.5u 0 33u 0 33.5u {vcore})
RCORE vcores vcore 10
VREFS vrefs 0 0.5
RREF vrefs vref 1k

* CORE-DOMAIN INPUTS
* EN comes from a retained register, so it falls and returns with VCORE. RST_N is low while
* VCORE is away and for a microsecond after it returns.
VCLK clks 0 pulse(0 {vcore} 0 1n 1n 61.5n 125n)
VEN ens 0 pwl(0 0 3.0625u 0 3.0645u {vcore} 30u {vcore} 30.5u 0 33u 0 33.5u {vcore}
+ 40.0625u {vcore} 40.0645u 0 48.0625u 0 48.0645u {vcore})
VRST rsts 0 pwl(0 0 2u 0 2.002u {vcore} 25u {vcore} 25.002u 0 26u 0 26.002u {vcore}
+ 29.9u {vcore} 29.902u 0 34.5u 0 34.502u {vcore})
RCLK clks clk 1k
REN ens en 1k
RRST rsts rst_n 1k

XSEQ vcore 0 clk en rst_n sb rb ss rs sn rn pg seq_harness
XDUT vin vout 0 vref sb rb ss rs sn rn ldo_top
CL vout 0 1n

* LOAD PROGRAMME, ONE VOLT A AMPERE
VPROG prog 0 pwl(0 0.5m 12u 0.5m 12.05u 5m 18u 5m 18.05u 0.5m 21u 0.5m 21.05u 5m 60u 5m)
VLS vout vl 0
BLOAD vl 0 i = v(prog) * min(1, max(v(vl), 0) / 0.1)

.control
save v(vout) v(pg) v(en)
tran 2n 60u
meas tran vwake avg v(vout) from=10u to=12u
let vout_wake_mv = vwake * 1000
echo "vout_wake_mv = $&vout_wake_mv"
meas tran vhold min v(vout) from=24u to=40u
let vout_hold_min_mv = vhold * 1000
echo "vout_hold_min_mv = $&vout_hold_min_mv"
meas tran voff find v(vout) at=48u
let vout_off_mv = voff * 1000
echo "vout_off_mv = $&vout_off_mv"
meas tran vend avg v(vout) from=58u to=60u
let vout_mv = vend * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
