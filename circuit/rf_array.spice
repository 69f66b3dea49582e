* rf_array: trimmed feedback resistor of the signal stage
.subckt rf_array out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd vss

* Every resistor is a 9.9 kOhm rppd unit (w 0.5 um, l 19.2 um), so ratios hold over process.
* Main path: five units in parallel, 2.0 kOhm at code 15 where every leg is off.
XRM1 out in vss rppd w=0.5u l=19.2u
XRM2 out in vss rppd w=0.5u l=19.2u
XRM3 out in vss rppd w=0.5u l=19.2u
XRM4 out in vss rppd w=0.5u l=19.2u
XRM5 out in vss rppd w=0.5u l=19.2u

* legs: conductance 8, 4, 2, 1 fortieths of the main path
XR3 out s3 vss rppd w=0.5u l=19.2u
XR2A out r2 vss rppd w=0.5u l=19.2u
XR2B r2 s2 vss rppd w=0.5u l=19.2u
XR1A out r1a vss rppd w=0.5u l=19.2u
XR1B r1a r1b vss rppd w=0.5u l=19.2u
XR1C r1b r1c vss rppd w=0.5u l=19.2u
XR1D r1c s1 vss rppd w=0.5u l=19.2u
XR0A out r0a vss rppd w=0.5u l=19.2u
XR0B r0a r0b vss rppd w=0.5u l=19.2u
XR0C r0b r0c vss rppd w=0.5u l=19.2u
XR0D r0c r0d vss rppd w=0.5u l=19.2u
XR0E r0d r0e vss rppd w=0.5u l=19.2u
XR0F r0e r0f vss rppd w=0.5u l=19.2u
XR0G r0f r0g vss rppd w=0.5u l=19.2u
XR0H r0g s0 vss rppd w=0.5u l=19.2u

* Transmission gates at the input end. At ss_cold the input sits near 0.72 V under a
* 1.08 V supply, where the NMOS half is nearly off, so the PMOS half carries the leg.
XN3 s3 gon3 in vss sg13_lv_nmos w=1u l=0.13u
XP3 s3 goff3 in vdd sg13_lv_pmos w=4u l=0.13u ng=2
XN2 s2 gon2 in vss sg13_lv_nmos w=0.5u l=0.13u
XP2 s2 goff2 in vdd sg13_lv_pmos w=2u l=0.13u
XN1 s1 gon1 in vss sg13_lv_nmos w=0.3u l=0.13u
XP1 s1 goff1 in vdd sg13_lv_pmos w=1u l=0.13u
XN0 s0 gon0 in vss sg13_lv_nmos w=0.3u l=0.13u
XP0 s0 goff0 in vdd sg13_lv_pmos w=0.5u l=0.13u

* damping across the array
XCF out in cap_cmim w=2.1u l=2.1u
* about 7 fF, set by peaking at ff_cold with the bond

.ends rf_array
