* offset_loop: automatic offset loop, feeds in with the average photocurrent
* Senses outb - out through a slow low-pass, integrates it onto s, and turns s into the source's
* current with a degenerated PMOS follower: I = (vdd - s) / Rv, mirrored 1:8 into in.
* lon low holds the integrator at the follower's standing point and the source off, and parts the
* sense network from outb.
.subckt offset_loop out outb in inr outr lon lonb vbn vdd vss

* loop bias, 4.2 uA from the 50 uA diode; lon low pulls pb to vdd and every source off
XMLB lb vbn vss vss sg13_lv_nmos w=1u l=2u
XMLE pb lon lb vss sg13_lv_nmos w=1u l=0.13u
XMLD pb pb vdd vdd sg13_lv_pmos w=4u l=2u
XMLU pb lon vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sense low-pass from outb, 2.25 MOhm and 3 pF, the same as the integrator's input network
* With the same RC on the amplifier's other input the integrator's zero cancels, and s integrates
* outb - out alone. The low-pass hangs on outb, the quiet side, so out carries only the integrator.
* Its head switch opens with lon low and the head goes to vss: left on outb, the network charged
* through the replica's 59 kOhm for tens of microseconds after every power-up and wake-up.
* Minimum switches, since 2.25 MOhm follows them.
XSON outb lon rs0 vss sg13_lv_nmos w=0.5u l=0.13u
XSOP outb lonb rs0 vdd sg13_lv_pmos w=0.5u l=0.13u
XSGN rs0 lonb vss vss sg13_lv_nmos w=0.5u l=0.13u
XRS1 rs0 rs1 vss rhigh w=0.5u l=46u
XRS2 rs1 rs2 vss rhigh w=0.5u l=46u
XRS3 rs2 rs3 vss rhigh w=0.5u l=46u
XRS4 rs3 rs4 vss rhigh w=0.5u l=46u
XRS5 rs4 rs5 vss rhigh w=0.5u l=46u
XRS6 rs5 rs6 vss rhigh w=0.5u l=46u
XRS7 rs6 rs7 vss rhigh w=0.5u l=46u
XRS8 rs7 rs8 vss rhigh w=0.5u l=46u
XRS9 rs8 rs9 vss rhigh w=0.5u l=46u
XRS10 rs9 rs10 vss rhigh w=0.5u l=46u
XRS11 rs10 rs11 vss rhigh w=0.5u l=46u
XRS12 rs11 rs12 vss rhigh w=0.5u l=46u
XRS13 rs12 rs13 vss rhigh w=0.5u l=46u
XRS14 rs13 rs14 vss rhigh w=0.5u l=46u
XRS15 rs14 rs15 vss rhigh w=0.5u l=46u
XRS16 rs15 rs16 vss rhigh w=0.5u l=46u
XRS17 rs16 rs17 vss rhigh w=0.5u l=46u
XRS18 rs17 sense vss rhigh w=0.5u l=46u
XCS sense vss cap_cmim w=44.7u l=44.7u
* precharge from outr: while held with lon high, the replica's output reaches the sense node
* directly, at outb's DC level; through outb's 59 kOhm it sagged 130 mV at ss_cold and the sense
* node was still 60 mV short at release.
XPA outr lonb pa vdd sg13_lv_pmos w=8u l=0.13u
XPB pa run sense vdd sg13_lv_pmos w=8u l=0.13u

* integrator: 2.25 MOhm from out, with the switch that closes on release after its first unit, 3 pF onto s
* The outer loop's crossover is 1 / (2 pi) * 8 Zt / (Rv R C): 45 kHz at ss_cold, 140 kHz at
* ff_cold, where rhigh, rsil and the MIM all sit at their low ends.
* out sees one unit's head: the switch, its wiring and its gate nets sit behind 125 kOhm, which isolates
* them from out above about 30 MHz (40 fF on ri1 as drawn). Series elements commute; the loop is unchanged.
XRI1 out ri1 vss rhigh w=0.5u l=46u
XTON ri1 run ri vss sg13_lv_nmos w=0.5u l=0.13u
XTOP ri1 hold ri vdd sg13_lv_pmos w=0.5u l=0.13u
XRI2 ri ri2 vss rhigh w=0.5u l=46u
XRI3 ri2 ri3 vss rhigh w=0.5u l=46u
XRI4 ri3 ri4 vss rhigh w=0.5u l=46u
XRI5 ri4 ri5 vss rhigh w=0.5u l=46u
XRI6 ri5 ri6 vss rhigh w=0.5u l=46u
XRI7 ri6 ri7 vss rhigh w=0.5u l=46u
XRI8 ri7 ri8 vss rhigh w=0.5u l=46u
XRI9 ri8 ri9 vss rhigh w=0.5u l=46u
XRI10 ri9 ri10 vss rhigh w=0.5u l=46u
XRI11 ri10 ri11 vss rhigh w=0.5u l=46u
XRI12 ri11 ri12 vss rhigh w=0.5u l=46u
XRI13 ri12 ri13 vss rhigh w=0.5u l=46u
XRI14 ri13 ri14 vss rhigh w=0.5u l=46u
XRI15 ri14 ri15 vss rhigh w=0.5u l=46u
XRI16 ri15 ri16 vss rhigh w=0.5u l=46u
XRI17 ri16 ri17 vss rhigh w=0.5u l=46u
XRI18 ri17 x vss rhigh w=0.5u l=46u
XCI x s cap_cmim w=44.7u l=44.7u
* reset: x follows the sense node while held, so the integrator starts balanced
XRSN x hold sense vss sg13_lv_nmos w=2u l=0.13u
XRSP x run sense vdd sg13_lv_pmos w=2u l=0.13u

* sense amplifier, two stages, 8.4 uA each; inverting from x to g
* The kit's NMOS keeps only about 2 V of Early voltage even at 2 um, so one stage gives a gain near
* 60 and the loop would hold out - outb several millivolts off over its range; two give about 2000.
XMT tail0 vbn vss vss sg13_lv_nmos w=2u l=2u
XMTE tail drive tail0 vss sg13_lv_nmos w=1u l=0.13u
XMA da x tail vss sg13_lv_nmos w=12u l=6u ng=2
XMB o1 sense tail vss sg13_lv_nmos w=12u l=6u ng=2
* pair near weak inversion, 72 um2 each for about 0.6 mV of offset
XLA da da vdd vdd sg13_lv_pmos w=8u l=4u
XLB o1 da vdd vdd sg13_lv_pmos w=8u l=4u
* loads' current density, so o1 sits at da
XM2 g o1 vdd vdd sg13_lv_pmos w=8u l=2u
XL2 g vbn l2 vss sg13_lv_nmos w=2u l=2u
XL2E l2 drive vss vss sg13_lv_nmos w=1u l=0.13u
* held: second stage off, so g follows e alone
XO1 o1 drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* Miller capacitor, 1.2 pF, with 21 kOhm against its right-half-plane zero
* Without the resistor the zero (gm of XM2 over the capacitor, a few MHz) took the local loop's
* margin to 14 deg at 500 uA.
XCM gz o1 cap_cmim w=28.3u l=28.3u
XRZ g gz vss rppd w=0.5u l=40u

* V-to-I: PMOS follower in the integrator's own loop, degenerated by Rv to vdd
* The local loop (amplifier, follower, 3 pF back to x) has the follower's gain gm Rv / (1 + gm Rv)
* in it, not the mirror's: 0.6 to 0.9 from the dark to full scale, since the follower never runs
* below its 16.8 uA standing current. Its own well on s.
XMV e g s s sg13_lv_pmos w=48u l=0.5u ng=8
* Rv 3.3 kOhm, 0.3 V at 560 uA out of the source: 2.1 kOhm of rsil and 1.2 kOhm of rppd
* The swing is what ss_hot leaves: g stays 0.2 V above vss at 500 uA, under s by the follower's Vsg.
XRV1 vdd rv1 vss rsil w=0.5u l=75u
XRV2 rv1 rv2 vss rsil w=0.5u l=75u
XRV3 rv2 s vss rppd w=1u l=4.5u
* follower's standing current, taken off before the mirror
XMBN e vbn vss vss sg13_lv_nmos w=4u l=2u
* NMOS mirror 1:1 into the source's diode, cut off from e while held
* The switch sits in the diode's drain, so the mirror restarts from zero on release; a switch in
* the mirror's sources let the output device meet e at 1 V and spike, and the transient stopped on
* 'timestep too small' in 2 of 20 samples at ff_cold.
XSEN e drive e2 vss sg13_lv_nmos w=40u l=0.13u ng=4
XSEP e driveb e2 vdd sg13_lv_pmos w=40u l=0.13u ng=4
XME e2 e2 vss vss sg13_lv_nmos w=8u l=1u ng=2
XMF d e2 vss vss sg13_lv_nmos w=8u l=1u ng=2
* source's diode, 1 to 8
XMD d d vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2

* hold: the follower as a diode at its standing current, the mirror cut off
* Released from there, the source starts off, a few millivolts of s from its dark current. A replica of the follower's gate voltage missed by 1 uA and started the source at
* 100 uA at ff_cold or inside the dead zone at ss_cold.
XHGN g driveb e vss sg13_lv_nmos w=1u l=0.13u
XHGP g drive e vdd sg13_lv_pmos w=1u l=0.13u
* 2.1 uA into e while held, so the follower holds a little under its dark point
* With e near g while held, XMBN sinks up to 5 uA more than at the dark point, where e sits at
* 0.1 to 0.2 V; the source then started at 48 uA at ff_hot. A short dead zone costs a few us.
XHB1 hb pb vdd vdd sg13_lv_pmos w=2u l=2u
XHB2 e drive hb vdd sg13_lv_pmos w=1u l=0.13u

* source, 1 to 8 of the diode, with a two-stage filter on its gate
* In the dark the diode's 1/gm, about 50 kOhm, adds to the first section.
XRM1 d m1 vss rhigh w=0.5u l=29.5u
XCM1 m1 vdd cap_cmim w=25.8u l=25.8u
XRM2 m1 gs vss rhigh w=0.5u l=236u
XCM2 gs vdd cap_cmim w=10.7u l=10.7u
XMS in gs vdd vdd sg13_lv_pmos w=32u l=0.3u ng=16
* 500 uA with 0.35 V across it at ss_cold; 15 fF on in with its gate held by the filter
XHS gs open vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XHM m1 open vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* standing current into inr, 4 uA, so the loop also corrects an offset of the other sign (to -6 mV)
XMST inr pb vdd vdd sg13_lv_pmos w=5.2u l=2u

* release timer: 0.26 uA out of 1 pF, about 2.3 us, only once the bias is up
* t sits at vdd while lon is low and follows a supply ramp through its capacitor to vdd; the sink
* runs from vbn, so the hold lasts until the bias is up.
XTP t lon vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTC t vdd cap_cmim w=25.8u l=25.8u
XTS t vbn td vss sg13_lv_nmos w=0.5u l=16u
XTE td lon vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P run t vdd vdd sg13_lv_pmos w=0.5u l=1u
XI1N run t vss vss sg13_lv_nmos w=0.5u l=1u
XI2P hold run vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N hold run vss vss sg13_lv_nmos w=0.5u l=0.13u
* drive: run delayed by about 250 ns on release, dropped at once on hold
* The amplifier and the follower are released only once x is free of the sense node: on one
* signal the amplifier came on while x was still tied to it, ran open loop and charged the
* integrator, 290 uA out of the source at ff_cold.
XRD run rd vss rhigh w=0.5u l=184u
XCD rd vss cap_cmim w=18.3u l=18.3u
XN1P driveb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN2P driveb rd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN1N driveb run nd vss sg13_lv_nmos w=0.5u l=0.13u
XN2N nd rd vss vss sg13_lv_nmos w=0.5u l=0.13u
XI5P drive driveb vdd vdd sg13_lv_pmos w=1u l=0.13u
XI5N drive driveb vss vss sg13_lv_nmos w=0.5u l=0.13u
* open: the source's filter released another 250 ns later, once the local loop has taken g
* Against the amplifier's kick of g through the Miller capacitor. With nominal devices it left the
* source's peak at ff_hot as it was (47.7 against 48.4 uA); the hold current below set that peak.
XRO drive od vss rhigh w=0.5u l=184u
XCO od vss cap_cmim w=18.3u l=18.3u
XO1P openb drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XO2P openb od vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XO1N openb drive no vss sg13_lv_nmos w=0.5u l=0.13u
XO2N no od vss vss sg13_lv_nmos w=0.5u l=0.13u
XI6P open openb vdd vdd sg13_lv_pmos w=1u l=0.13u
XI6N open openb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends offset_loop
