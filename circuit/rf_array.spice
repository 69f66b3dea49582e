* rf_array: trimmed feedback resistor of the signal stage
.subckt rf_array out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd vss

* Every resistor is one rppd unit (w 0.5 um, l 7.62 um, 4.0 kOhm), so ratios hold over process.
* Step 2.2% of Rf at code 15 and 1.7% at code 0; the unit length centres the range (tt trims to code 7).

* Main path: four strings of two units, 2.0 kOhm at code 15 where every leg is off.
* A leg from a string's middle tap to in moves the total by a quarter of its own conductance,
* so the small legs are a quarter of the resistance that they would be from out, and fade far
* less at gigahertz. Each small leg has its own tap, so the two legs add without loading each other.
XRM1A out tap1 vss rppd w=0.5u l=7.62u
XRM1B tap1 in vss rppd w=0.5u l=7.62u
XRM2A out tap1 vss rppd w=0.5u l=7.62u
XRM2B tap1 in vss rppd w=0.5u l=7.62u
XRM3A out tap0 vss rppd w=0.5u l=7.62u
XRM3B tap0 in vss rppd w=0.5u l=7.62u
XRM4A out tap0 vss rppd w=0.5u l=7.62u
XRM4B tap0 in vss rppd w=0.5u l=7.62u

* leg 3, 8 steps: two units from out
XR3A out r3 vss rppd w=0.5u l=7.62u
XR3B r3 s3 vss rppd w=0.5u l=7.62u
* leg 2, 4 steps: four units from out
XR2A out r2a vss rppd w=0.5u l=7.62u
XR2B r2a r2b vss rppd w=0.5u l=7.62u
XR2C r2b r2c vss rppd w=0.5u l=7.62u
XR2D r2c s2 vss rppd w=0.5u l=7.62u
* leg 1, 2 steps: two units from tap1
XR1A tap1 r1 vss rppd w=0.5u l=7.62u
XR1B r1 s1 vss rppd w=0.5u l=7.62u
* leg 0, 1 step: four units from tap0
XR0A tap0 r0a vss rppd w=0.5u l=7.62u
XR0B r0a r0b vss rppd w=0.5u l=7.62u
XR0C r0b r0c vss rppd w=0.5u l=7.62u
XR0D r0c s0 vss rppd w=0.5u l=7.62u

* PMOS switches at the input end; gon is left unconnected. Near 0.66 V an NMOS half adds
* capacitance and process spread for little conductance, and it is off at ss_cold.
XP3 s3 goff3 in vdd sg13_lv_pmos w=3.2u l=0.13u
* 3.3 kOhm, 43% of the leg: with the four strings it sets the step at code 15
XP2 s2 goff2 in vdd sg13_lv_pmos w=1.6u l=0.13u
* half of leg 3's switch for half its conductance
XP1 s1 goff1 in vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XP0 s0 goff0 in vdd sg13_lv_pmos w=1.88u l=0.13u ng=2
* sized for exactly 2 and 1 steps through the taps; two fingers put s1 and s0 on the shared drain,
* which halves the junction that an off leg leaves hanging on its tap

* On, the switch at s3 or s2 takes about 1 fF off the capacitance from out to in; the smallest
* cap_cmim that MIM.f allows (1.145 um) from out to the same node gives it back, and drops out
* with the leg.
XCC3 out s3 cap_cmim w=1.145u l=1.145u
XCC2 out s2 cap_cmim w=1.145u l=1.145u
* Off, leg 1 hangs on tap1 and takes about 0.5 fF off; the same small cap_cmim across its switch
* gives it back. Leg 0's share is 0.15 fF, less than the smallest cap_cmim would return.
XCI1 s1 in cap_cmim w=1.145u l=1.145u

* damping across the array
XCF out in cap_cmim w=2.9u l=2.9u
* 13.1 fF, set on the extracted core with vbp held over the band: the load no longer acts partly
* as a diode above 5 MHz, and the loop lost that damping. 7.0 fF had peaking 1.8 dB at ff_wcs_cold.
* The layout adds about 2 fF from out to in; the taps take about 2.3 fF off.

.ends rf_array
