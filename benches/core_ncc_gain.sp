ldo_core alone: NCC gain from the gate sense input to the CN plate at 1 MHz

* SUPPLY
VIN vsup 0 {vdd}
RIN vsup vin 0.5

* BIAS
* Diodes of the bias block's units, fed its currents, set vbp and vbn at every corner.
IBP vbp 0 1u
XBP1 vbp vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP2 vbp vbp vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBN vin vbn 0.5u
XBN vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* EA INPUTS
* VFB sits 10 mV above VREF through the divider's 146 kOhm, so that stage 1 rests at one end
* and the open loop has a defined operating point; the NCC does not see it.
VREFS vrefs 0 0.5
RREF vrefs vref 1k
VFBS vfbs 0 0.51
RFB vfbs vfb 146k
VRAMPS vramps 0 {vdd}
RRAMP vramps vramp 10k

* ENABLES AS THE LATCHES LEAVE THEM AFTER EN_NCG
VHIGH vhigh 0 {vdd}
REN vhigh en 1k
RENB enb 0 1k
RNCG vhigh ncg 1k
RNCGB ncgb 0 1k

* GATE AND OUTPUT
* The gate is held near its level at 0.5 mA through the pass device's own impedance, VOUT by
* the output capacitor.
VGATE vgates 0 {vdd - 0.8}
RGATE vgates gate 2k
CGATE gate 0 4p
VOUTS vouts 0 1.2
ROUT vouts vout 1
COUT vout 0 1n

* GATE SENSE
VSENSE vsense 0 dc {vdd - 0.8} ac 1
RSENSE vsense nccin 2k

XDUT vin 0 vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb ldo_core

.control
op
ac dec 20 10k 100meg
meas ac sense find vm(nccin) at=1meg
meas ac plate find vm(xdut.ncout) at=1meg
let ncc_gain = plate / sense
echo "ncc_gain = $&ncc_gain"
.endc
.end
