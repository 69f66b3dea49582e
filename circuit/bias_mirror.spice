* bias_mirror: load, cascode and DAC biases from the 50 uA bench current
.subckt bias_mirror ibias en enb vbp vcas vbn vdd vss

* input diode, 50 uA
XMB1 ibias ibias vss vss sg13_lv_nmos w=12u l=2u ng=4
XMD1 ibias enb vss vss sg13_lv_nmos w=1u l=0.13u

* vbn low-pass, 20 kOhm and 1 pF, 8 MHz
XRN ibias vbn vss rppd w=0.5u l=39u
XCN vbn vss cap_cmim w=25.8u l=25.8u
XMD2 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PMOS reference, 62.5 uA, one finger of the 16-finger load
XMB2 pd vbn vss vss sg13_lv_nmos w=15u l=2u ng=5
* 3 um fingers, interdigitated with the diode's
XMBP pd pd vdd vdd sg13_lv_pmos w=5u l=0.2u

* vbp low-pass to the supply, 11 pF behind 0.5 kOhm and the diode's 2.1 kOhm, 5 MHz.
* Above the corner only the capacitance holds vbp, and the load's Cgd puts Cgd/C of out on it:
* the load then acts partly as a diode and Zt falls. With 1 pF that was 2.5%, most of a 36 Ohm
* step in out from 1 to 100 MHz at tt; with 11 pF it is 0.3%.
XRP pd vbp vss rppd w=0.5u l=1u
* two squares: the diode sets most of the corner, and more resistance slows the wake-up
XCP vbp vdd cap_cmim w=25.8u l=25.8u
* 1 pF, over the MOS capacitor
XCM vdd vbp vdd vdd sg13_lv_pmos w=1600u l=0.5u ng=40
* 9.2 to 10 pF at the load's Vsg of 0.62 to 0.71 V; short channel for little channel resistance
* and noise. In power-down it sits at Vsg = 0 and holds a third of that, so wake-up moves less charge.
* 40 um fingers, gate contacted at one end: 80 squares of 7 Ohm (8 at wcs), a third of that
* distributed, 5 Ohm for the 40 in parallel against the 2.6 kOhm that vbp sees. 40 instances
* rather than 320 in every extracted simulation.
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
XMPR pr pr vdd vdd sg13_lv_pmos w=64u l=2u ng=4
* feed reference, 0.37 uA per square, gm/ID 16 at tt
XMPF cb pr vdd vdd sg13_lv_pmos w=176u l=2u ng=11
* feed, 11 fingers to 4, 32 uA. 16 um fingers for fewer device instances in the extracted
* macro; W/L sets the current, at 2 um long.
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
