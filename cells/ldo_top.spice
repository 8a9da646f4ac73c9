.subckt ldo_top vin vout vss vref set_bias reset_bias set_ss reset_ss set_ncg reset_ncg
* ENABLE LATCHES
XLSB vin vss set_bias reset_bias en_bias en_biasb ldo_ls
XLSS vin vss set_ss reset_ss en_ss en_ssb ldo_ls
XLSN vin vss set_ncg reset_ncg en_ncg en_ncgb ldo_ls

* BIAS AND SOFT START
XBIAS vin vss en_bias en_biasb vbp vbn ldo_bias
XSS vin vss vbp en_ss en_ssb vramp ldo_ss

* LOOP
XCORE vin vss vbp vbn vref vfb vramp vout gate gate en_bias en_biasb en_ncg en_ncgb ldo_core
XPASS vin gate vout en_bias ldo_pass
XDIV vout vfb vss ldo_div

* WIRING
XCW1 vfb vss cparasitic c=6.4f   $ 0.21 fF/um of vfb's trunk in the extracted core, over 30 um from the divider's tap to the core's lower edge
XCW2 vramp vss cparasitic c=8f
.ends
