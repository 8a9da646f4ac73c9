* ldo_top with two loops opened for probes: the pass drain (drain) apart from the sensed
* output (vout), and the pass gate (gate) apart from the NCC input (nccin). The latch inputs
* set the enables.
.subckt ldo_probed vin vss vref drain vout gate nccin set_bias reset_bias set_ss reset_ss set_ncg reset_ncg
XLSB vin vss set_bias reset_bias en_bias en_biasb ldo_ls
XLSS vin vss set_ss reset_ss en_ss en_ssb ldo_ls
XLSN vin vss set_ncg reset_ncg en_ncg en_ncgb ldo_ls
XBIAS vin vss en_bias en_biasb vbp vbn ldo_bias
XSS vin vss vbp en_ss en_ssb vramp ldo_ss
XCORE vin vss vbp vbn vref vfb vramp vout gate nccin en_bias en_biasb en_ncg en_ncgb ldo_core
XPASS vin gate drain en_bias ldo_pass
XDIV vout vfb vss ldo_div
XCW1 vfb vss cparasitic c=6.4f   $ 0.21 fF/um of vfb's trunk in the extracted core, over 30 um from the divider's tap to the core's lower edge
XCW2 vramp vss cparasitic c=8f
.ends
