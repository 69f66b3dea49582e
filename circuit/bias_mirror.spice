* bias_mirror: load, cascode and DAC biases from the 50 uA bench current
.subckt bias_mirror ibias en enb vbp vcas vbn vdd vss

* input diode, 50 uA
XMB1 ibias ibias vss vss sg13_lv_nmos w=12u l=2u
XMD1 ibias enb vss vss sg13_lv_nmos w=1u l=0.13u

* vbn low-pass, 20 kOhm and 1 pF, 8 MHz
XRN ibias vbn vss rppd w=0.5u l=39u
XCN vbn vss cap_cmim w=25.8u l=25.8u
XMD2 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PMOS reference, 62.5 uA, one finger of the 16-finger load
XMB2 pd vbn vss vss sg13_lv_nmos w=15u l=2u
XMBP pd pd vdd vdd sg13_lv_pmos w=3u l=0.2u

* vbp low-pass, 20 kOhm and 1 pF, 8 MHz, to the supply
XRP pd vbp vss rppd w=0.5u l=39u
XCP vbp vdd cap_cmim w=25.8u l=25.8u
XMD3 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u

* cascode bias: a diode at the cascode's current density over 0.27 V of rppd,
* so that vcas tracks the cascode's Vgs and the input device keeps about 0.25 V.
* At 1.08 V the PMOS source of this branch nears triode and vcas falls by about 50 mV.
XMCP cb pd vdd vdd sg13_lv_pmos w=1.2u l=0.2u
XMCB cb cb cs vss sg13_lv_nmos w=1.2u l=0.13u
XRCB cs vss vss rppd w=0.5u l=21.4u
XRCF cb vcas vss rppd w=0.5u l=17.5u
XCCF vcas vss cap_cmim w=10u l=10u
XMD4 vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bias_mirror
