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
XMBP pd pd vdd vdd sg13_lv_pmos w=5u l=0.2u

* vbp low-pass, 20 kOhm and 1 pF, 8 MHz, to the supply
XRP pd vbp vss rppd w=0.5u l=39u
XCP vbp vdd cap_cmim w=25.8u l=25.8u
XMD3 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u

* Cascode bias: a copy of the cascode (XMC2, diode) over a copy of M1 in triode (XMC1A/B).
* Its feed is a wide, long PMOS near weak inversion, which keeps 91% of its current with 87 mV
* across it at ss_cold and 1.08 V. The feed follows a copy of the load's current, so V(d1) follows
* M1's saturation voltage over process and temperature: 80 to 90 mV above it at each corner's
* own supply, and up to 30 mV more at 1.32 V.
XMLC la vbp vdd vdd sg13_lv_pmos w=2.5u l=0.2u
* load copy: half a load finger, 34 uA
XMA la la vss vss sg13_lv_nmos w=12u l=4u ng=3
* holds the copy's drain 0.2 V below the output; long for matching
XMAN pr la vss vss sg13_lv_nmos w=4u l=4u
* a third of the diode, 12 uA
XMPR pr pr vdd vdd sg13_lv_pmos w=64u l=2u ng=8
* feed reference, 0.37 uA per square, gm/ID 16 at tt
XMPF cb pr vdd vdd sg13_lv_pmos w=176u l=2u ng=22
* feed, 22 fingers to 8, 32 uA
XMDP pr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMC2 cb cb x vss sg13_lv_nmos w=1u l=0.13u
* cascode's length at 1.5 times its current density; the extra 30 to 40 mV of Vgs is part of the margin
XMC1A x cb m vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMC1B m cb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
* M1's length, 0.2 um fingers two by two for matching; x sits near Vdsat1 plus 0.05 V
XRCF cb vcas vss rppd w=0.5u l=17.5u
XCCF vcas vss cap_cmim w=10u l=10u
XMD4 vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bias_mirror
