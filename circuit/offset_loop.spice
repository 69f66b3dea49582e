* offset_loop: automatic offset loop, feeds in with the average photocurrent
* Senses out - outb through a slow low-pass, integrates it, and drives a PMOS source into in
* through a linear V-to-I stage. lon low holds the integrator reset and the source off.
.subckt offset_loop out outb in inr lon lonb vbn vdd vss

* loop bias, 4.2 uA from the 50 uA diode; lon low pulls pb to vdd and every source off
XMLB lb vbn vss vss sg13_lv_nmos w=1u l=2u
XMLE pb lon lb vss sg13_lv_nmos w=1u l=0.13u
XMLD pb pb vdd vdd sg13_lv_pmos w=4u l=2u
XMLU pb lon vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sense low-pass, 1.09 MOhm and 3 pF, the same as the integrator's input network
* With the same RC on the amplifier's other input, the integrator's zero cancels and the loop
* integrates out - outb alone; without it the proportional path (gain near 2) sets a crossover
* near 400 kHz. About 3 fF of the first segment shows on out at 1.5 GHz.
XRS1 out rs1 vss rhigh w=0.5u l=46u
XRS2 rs1 rs2 vss rhigh w=0.5u l=46u
XRS3 rs2 rs3 vss rhigh w=0.5u l=46u
XRS4 rs3 rs4 vss rhigh w=0.5u l=46u
XRS5 rs4 rs5 vss rhigh w=0.5u l=46u
XRS6 rs5 rs6 vss rhigh w=0.5u l=46u
XRS7 rs6 rs7 vss rhigh w=0.5u l=46u
XRS8 rs7 sense vss rhigh w=0.5u l=46u
XCS sense vss cap_cmim w=44.7u l=44.7u
* precharge: while held with lon high, out reaches the sense node directly, so the release does
* not wait 3.3 us for the low-pass; with the loop off XPA is open and out carries only its drain
XPA out lonb pa vdd sg13_lv_pmos w=1u l=0.13u
XPB pa run sense vdd sg13_lv_pmos w=1u l=0.13u

* integrator: 1.09 MOhm and 3 pF from outb, through a switch that closes on release
XTON outb run ri vss sg13_lv_nmos w=0.5u l=0.13u
XTOP outb hold ri vdd sg13_lv_pmos w=0.5u l=0.13u
XRI1 ri ri1 vss rhigh w=0.5u l=46u
XRI2 ri1 ri2 vss rhigh w=0.5u l=46u
XRI3 ri2 ri3 vss rhigh w=0.5u l=46u
XRI4 ri3 ri4 vss rhigh w=0.5u l=46u
XRI5 ri4 ri5 vss rhigh w=0.5u l=46u
XRI6 ri5 ri6 vss rhigh w=0.5u l=46u
XRI7 ri6 ri7 vss rhigh w=0.5u l=46u
XRI8 ri7 x vss rhigh w=0.5u l=46u
XCI x s cap_cmim w=44.7u l=44.7u
* The integrator's output is the V-to-I node s, which only spans the source's range: 0 V with
* the source off to about 0.55 V at full scale. It cannot wind up past either end.
* reset: x follows the sense node while held, so the integrator starts balanced
XRSN x hold sense vss sg13_lv_nmos w=0.5u l=0.13u
XRSP x run sense vdd sg13_lv_pmos w=0.5u l=0.13u

* sense amplifier, two stages, 8.4 uA tail and 8.4 uA second stage
* The kit's NMOS keeps only about 2 V of Early voltage even at 2 um, so one stage gives a gain near
* 60 and the loop would hold out - outb several millivolts off over its range; two stages give
* about 2000. Twice the first design's current: its loads and pair gave a third of the loop's noise.
XMT tail0 vbn vss vss sg13_lv_nmos w=2u l=2u
XMTE tail lon tail0 vss sg13_lv_nmos w=1u l=0.13u
XMA da sense tail vss sg13_lv_nmos w=12u l=6u ng=2
XMB o1 x tail vss sg13_lv_nmos w=12u l=6u ng=2
* pair near weak inversion, 72 um2 each for about 0.6 mV of offset
XLA da da vdd vdd sg13_lv_pmos w=16u l=8u ng=2
XLB o1 da vdd vdd sg13_lv_pmos w=16u l=8u ng=2
* loads long for matching, wide enough that the pair keeps 0.18 V at ss_cold
XM2 g o1 vdd vdd sg13_lv_pmos w=32u l=8u ng=4
* the loads' current density, so o1 sits at da and the first stage has no systematic offset
XL2 g vbn l2 vss sg13_lv_nmos w=2u l=2u
XL2E l2 lon vss vss sg13_lv_nmos w=1u l=0.13u
XCM g o1 cap_cmim w=28.3u l=28.3u
* Miller capacitor, 1.2 pF: the local loop through XMP1 has 100 times more gain at full scale
* than in the dark, and with less it breaks into a relaxation cycle after a large step: 0.33 pF
* after a step down at ss_cold, 0.8 pF at ff_cold waking at 100 uA untrimmed; 0.9 pF held.

* V-to-I: the local loop forces s onto the integrator through the source's own mirror input
* The amplifier drives the mirror's gate, so the mirror input is the common-source stage of the
* local loop and the source keeps 0.5 V of headroom at ss_cold; a follower under a diode did not fit.
XMP1 s g vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
* 8.6 kOhm, 62 uA at 0.54 V for 500 uA out of the source: 6.3 kOhm of rsil and 2.3 kOhm of rppd
* Larger than the 6.4 kOhm of the first design: a smaller Gm leaves the local loop more gain in
* the dark, and the phase margin at ff_cold needed both.
* Together they have +2300 ppm/K, which cancels the integrator's -2300 ppm/K, so the crossover
* does not move with temperature and only the process spread remains between ss (slowest settling)
* and ff (least margin).
XRV1 s rv1 vss rsil w=0.5u l=75u
XRV2 rv1 rv2 vss rsil w=0.5u l=75u
XRV3 rv2 rv3 vss rsil w=0.5u l=75u
XRV4 rv3 rv4 vss rsil w=0.5u l=75u
XRV5 rv4 rv5 vss rsil w=0.5u l=75u
XRV6 rv5 rv6 vss rsil w=0.5u l=75u
XRV7 rv6 vss vss rppd w=1u l=8.6u
XHG g run vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* source, 1 to 8 of the mirror input, with a two-stage filter on its gate
* The second section has four times the resistance and a quarter of the capacitance (with the
* source's gate), so the sections barely load each other and the lower pole sits near 0.6/RC, not 0.38/RC.
XRM1 g m1 vss rhigh w=0.5u l=59u
XCM1 m1 vdd cap_cmim w=25.8u l=25.8u
XRM2 m1 gs vss rhigh w=0.5u l=236u
XCM2 gs vdd cap_cmim w=10.7u l=10.7u
XMS in gs vdd vdd sg13_lv_pmos w=32u l=0.3u ng=16
* 450 uA with 0.38 V across it at ss_cold; 15 fF on in with its gate held by the filter
XHS gs run vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* standing current into inr, 4 uA, so the loop also corrects an offset of the other sign (to -6 mV)
* The source then carries at least about 1.5 uA in the dark in every sample: below that the local
* loop through XMP1 slows and the phase margin falls under 60 deg at ff_cold.
XMST inr pb vdd vdd sg13_lv_pmos w=5.2u l=2u

* release timer: 0.26 uA out of 1 pF, about 2.3 us, only once the bias is up
* t sits at vdd while lon is low and follows a supply ramp through its capacitor to vdd; the sink
* runs from vbn, so the hold lasts until the bias is up. Released, t rests at vss, which keeps the
* operating point of the closed loop easy to find.
XTP t lon vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTC t vdd cap_cmim w=25.8u l=25.8u
XTS t vbn td vss sg13_lv_nmos w=0.5u l=16u
XTE td lon vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P run t vdd vdd sg13_lv_pmos w=0.5u l=1u
XI1N run t vss vss sg13_lv_nmos w=0.5u l=1u
XI2P hold run vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N hold run vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends offset_loop
