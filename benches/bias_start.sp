Start-up of both self-biased loops, the constant-gm bias and the NCC's replica bias, from zero current
.include ../cells/ldo_bias.spice
.include ../cells/ldo_ncc.spice

* SUPPLIES
* The bias and its loads have separate sources, so that vdut reads the bias alone.
VDUT vdut_source 0 {vdd}
RDUT vdut_source vdut 10
VLOAD vload_source 0 {vdd}
RLOAD vload_source vload 10

* ENABLE
* en rises at 2 us, falls at 8 us and rises again at 12 us, through 1 kOhm and two kit
* inverters as from the latch.
VEN en_source 0 PWL(0 0 2u 0 2.02u {vdd} 8u {vdd} 8.02u 0 12u 0 12.02u {vdd})
REN en_source en_drive 1k
XINP1 enb en_drive vload vload sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN1 enb en_drive 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINP2 en enb vload vload sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN2 en enb 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS
XDUT vdut 0 en enb vbp vbn ldo_bias

* COLLAPSE WITH EN HIGH
* A switch shorts vbn from 20 to 21 us, which leaves the core without current as a deep dip of VIN
* can. It must restart with no new en edge.
VKILL kill 0 pwl(0 0 20u 0 20.01u 1 21u 1 21.01u 0)
SKILL vbn 0 kill 0 short_vbn
.model short_vbn sw vt=0.5 vh=0.1 ron=100 roff=1e15

* NCC WITH ITS OWN REPLICA BIAS
* Its supply is apart, so that vncc reads the NCC alone. The gate it senses sits at 1 V.
VNCC vncc_source 0 {vdd}
RNCC vncc_source vncc 10
VGATE gate_source 0 1.0
RGATE gate_source gate 10k
XNCC vncc 0 en enb vncc 0 gate ncout ldo_ncc
CN ncout gate 0.3p

* UNIT READ-OUT
XMREAD iread vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
RREAD iread iread_hold 1k
VREAD iread_hold 0 0.6
XMREADN ireadn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
RREADN ireadn ireadn_hold 1k
VREADN ireadn_hold 0 0.6

* MIRROR GATE LOADS
XLP1 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP2 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP3 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP4 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP5 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP6 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP7 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP8 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP9 0 vbp vload vload sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN1 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN3 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN4 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN5 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN6 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN7 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN8 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN9 vload vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(en) v(vdut) i(vdut) i(vread) i(vreadn) i(vncc)

* ZERO STATE
* uic starts every node at 0 V with the supplies up. en is low for the first 2 us, so the bias's
* own power-down devices pull vbp to VIN and vbn to VSS, and the en edge finds no current at all.
* The inverters also start from 0 V and may glitch en at the start, so edges are sought later.
tran 2n 30u 0 5n uic

* START TIME
let vhalf = 0.5 * v(vdut)[0]
meas tran t_edge when v(en)=vhalf rise=1 from=1.5u
meas tran i_final avg i(vread) from=7.5u to=7.9u
meas tran i_final_n avg i(vreadn) from=7.5u to=7.9u
let i_unit_ua = i_final * 1e6
let i_unit_n_ua = -i_final_n * 1e6
echo "i_unit_ua = $&i_unit_ua"
echo "i_unit_n_ua = $&i_unit_n_ua"
* The last sample outside 10 % is taken, so a time reads low by at most one 5 ns step.
if i_final > 0.1u
  let outside = abs(i(vread) / i_final - 1) gt 0.1
  let t_last = vecmax(time * outside * (time lt 7.5u))
  let t_bias_us = (t_last - t_edge) * 1e6
  echo "t_bias_us = $&t_bias_us"
else
  echo "no unit current before en falls, so t_bias_us is not printed"
end
meas tran i_ncc avg i(vncc) from=7.5u to=7.9u
if -i_ncc > 1u
  let outside = abs(i(vncc) / i_ncc - 1) gt 0.1
  let t_last = vecmax(time * outside * (time lt 7.5u))
  let t_ncc_us = (t_last - t_edge) * 1e6
  echo "t_ncc_us = $&t_ncc_us"
  let i_ncc_ua = -i_ncc * 1e6
  echo "i_ncc_ua = $&i_ncc_ua"
else
  echo "no NCC current before en falls, so t_ncc_us is not printed"
end

* The slower of the two loops
if (i_final > 0.1u) & (-i_ncc > 1u)
  let t_start_us = max(t_bias_us, t_ncc_us)
  echo "t_start_us = $&t_start_us"
end

* RESTART AFTER POWER-DOWN
meas tran t_edge_again when v(en)=vhalf rise=1 from=11.5u
meas tran i_final_again avg i(vread) from=17.5u to=17.9u
if i_final_again > 0.1u
  let outside = abs(i(vread) / i_final_again - 1) gt 0.1
  let t_last = vecmax(time * outside * (time lt 17.5u))
  let t_restart_us = (t_last - t_edge_again) * 1e6
  echo "t_restart_us = $&t_restart_us"
else
  echo "no unit current at the end of the run, so t_restart_us is not printed"
end

* SUPPLY CURRENT
meas tran ivin_on avg i(vdut) from=7.5u to=7.9u
meas tran ivin_off avg i(vdut) from=11u to=11.9u
let ivin_on_ua = -ivin_on * 1e6
let ivin_off_na = -ivin_off * 1e9
echo "ivin_on_ua = $&ivin_on_ua"
echo "ivin_off_na = $&ivin_off_na"

* RESTART AFTER THE COLLAPSE
meas tran i_revived avg i(vread) from=29.5u to=29.9u
if i_revived > 0.1u
  let outside = abs(i(vread) / i_revived - 1) gt 0.1
  let t_last = vecmax(time * outside * (time lt 29.5u))
  let t_revive_us = (t_last - 21u) * 1e6
  echo "t_revive_us = $&t_revive_us"
else
  echo "no unit current after the collapse, so t_revive_us is not printed"
end
let i_revived_ua = i_revived * 1e6
echo "i_revived_ua = $&i_revived_ua"
.endc
.end
