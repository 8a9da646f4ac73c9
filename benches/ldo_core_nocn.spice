* Comparison core for the UGF-ratio row: ldo_core's own blocks with CN left out and Cm set by
* the global parameter cm_side (square MIM, um). It takes ldo_core's name and ports so that
* ldo_probed wraps it unchanged. It stays schematic (ldo_ea and ldo_ncc with no wire loads)
* while the NCG side of the row simulates the drawn core's extraction.
.subckt ldo_core vin vss vbp vbn vref vfb vramp vout gate nccin en enb ncg ncgb
XEA vin vss vbp vbn en ncgb ncg vref vfb vramp n1 gate ldo_ea
XNCC vin vss en enb ncg ncgb nccin ncout ldo_ncc
XCM n1 vout cap_cmim w={cm_side * 1u} l={cm_side * 1u}
XAS vin vss vbp vbn en enb ncg ncgb vout n1 gate ldo_assist
.ends
