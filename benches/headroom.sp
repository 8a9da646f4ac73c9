LDO headroom of the amplifier's current sources and cascodes, operating point with the enables held
.param iload=0.5m ncg=1

* SCHEMATIC CORE
* ldo_core's own blocks and capacitors under another name. Once ldo_core is drawn, every bench
* that uses ldo_core simulates its flat extraction, whose device names the probes below would not
* find, so this bench keeps reading the schematic. tests/test_core_copies.py holds it to ldo_core.
.subckt ldo_core_schematic vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
XEA vin vss vbp vbn en ncgb ncg vref vfb vramp n1 gate ldo_ea
XNCC vin vss en enb ncg ncgb nccin ncout ldo_ncc
XCM n1 vout cap_cmim w=56u l=56u
XCN ncout gate cap_cmim w=8u l=8u
XAS vin vss vbp vbn en enb ncg ncgb vout n1 gate ldo_assist
.ends

* SUPPLIES AND REFERENCE
VIN vsup 0 {vdd}
RIN vsup vin 0.5
VREFS vrefs 0 dc 0.5 ac 1
RREF vrefs vref 1k

* ENABLES HELD BY THE LATCH INPUTS
* ncg=0 holds the NCC input and turns the stage-1 wake boost on, as during the wake before en_ncg.
VSET son 0 {vcore}
VNCG sncg 0 {vcore * ncg}
VNCGR rncg 0 {vcore * (1 - ncg)}
RSB son sb 1k
RSS son ss 1k
RSN sncg sn 1k
RRN rncg rn 1k

* REGULATOR
XLSB vin 0 sb 0 en_bias en_biasb ldo_ls
XLSS vin 0 ss 0 en_ss en_ssb ldo_ls
XLSN vin 0 sn rn en_ncg en_ncgb ldo_ls
XBIAS vin 0 en_bias en_biasb vbp vbn ldo_bias
XSS vin 0 vbp en_ss en_ssb vramp ldo_ss
XCORE vin 0 vbp vbn vref vfb vramp vout gate gate en_bias en_biasb en_ncg en_ncgb ldo_core_schematic
XPASS vin gate vout en_bias ldo_pass
XDIV vout vfb 0 ldo_div
XCW1 vfb 0 cparasitic c=6.4f
XCW2 vramp 0 cparasitic c=8f

CL vout 0 1n
VLS vout vl 0
BLOAD vl 0 i = {iload} * min(1, max(v(vl), 0) / 0.1)

.nodeset v(en_bias)={vdd} v(en_ss)={vdd} v(vout)=1.2

* ngspice's direct operating point of the closed loop does not converge, and its transient
* fallback runs 10 us by default, too short for the NCC input and for the bias to start.
* 200 us with the supplies ramped over 20 us settles both.
.control
optran 1 1 1 100n 200u 20u
op
let vout_mv = v(vout) * 1000
echo "vout_mv = $&vout_mv"
if abs(vout_mv - 1200) > 36
  echo "error: VOUT of the operating point is $&vout_mv mV"
  quit 1
end

* MARGINS
* PSP gives vds and its saturation voltage vdss as magnitudes for both types. The boost devices
* carry current only with the boost on.
let amplifier_mv = 1e6
set worst = none
set pmos = ( xea.xmt xea.xmmo )
set nmos = ( xea.xmsl xea.xmsr xea.xmcl xea.xmcr xea.xmns )
if v(sncg) < 0.5 * v(son)
  set pmos = ( $pmos xea.xmtb )
  set nmos = ( $nmos xea.xmslb xea.xmsrb xea.xmclb xea.xmcrb )
end
foreach device $pmos
  let margin = (@n.xcore.{$device}.nsg13_hv_pmos[vds] - @n.xcore.{$device}.nsg13_hv_pmos[vdss]) * 1000
  echo "margin of $device: $&margin mV"
  if margin < amplifier_mv
    let amplifier_mv = margin
    set worst = $device
  end
end
foreach device $nmos
  let margin = (@n.xcore.{$device}.nsg13_hv_nmos[vds] - @n.xcore.{$device}.nsg13_hv_nmos[vdss]) * 1000
  echo "margin of $device: $&margin mV"
  if margin < amplifier_mv
    let amplifier_mv = margin
    set worst = $device
  end
end
echo "smallest margin of the amplifier at $worst"
echo "amplifier_headroom_mv = $&amplifier_mv"
let ncc_tail_mv = (@n.xcore.xncc.xmtl.nsg13_hv_nmos[vds] - @n.xcore.xncc.xmtl.nsg13_hv_nmos[vdss]) * 1000
echo "ncc_tail_headroom_mv = $&ncc_tail_mv"
let headroom_mv = amplifier_mv
if ncc_tail_mv < headroom_mv
  let headroom_mv = ncc_tail_mv
end
echo "headroom_mv = $&headroom_mv"
let pass_margin_mv = (@n.xpass.xmp.nsg13_hv_pmos[vds] - @n.xpass.xmp.nsg13_hv_pmos[vdss]) * 1000
echo "pass_margin_mv = $&pass_margin_mv"
let gm1_us = @n.xcore.xea.xm2.nsg13_hv_pmos[gm] * 1e6
echo "gm1_us = $&gm1_us"

* PRESET WITH THE BOOST OFF
* XMPBO holds pb at VIN while the boost is off. Without it pb floats and drifts with leakage,
* above VIN as well as below, so the check takes the distance either way.
if v(sncg) > 0.5 * v(son)
  let pb_below_vin_mv = (v(vin) - v(xcore.xea.pb)) * 1000
  let preset_current_pa = abs(@n.xcore.xea.xmpc.nsg13_hv_pmos[ids]) * 1e12
  echo "pb_below_vin_mv = $&pb_below_vin_mv"
  echo "preset_current_pa = $&preset_current_pa"
  if abs(pb_below_vin_mv) > 50
    echo "error: pb is not within 50 mV of VIN with the boost off, it is $&pb_below_vin_mv mV below it"
    quit 1
  end
end

* STAGE-1 GAIN
* n1 over the input difference at 1 mHz, where Cm carries no current. reset makes the .ac solve
* its operating point from scratch like the first.
reset
ac lin 1 1m 1m
let stage1_gain = mag(v(xcore.n1) / (v(vref) - v(vfb)))
echo "stage1_gain = $&stage1_gain"
.endc
.end
