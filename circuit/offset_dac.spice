* offset_dac: 3-bit binary current sink, steered to the signal or the replica input
.subckt offset_dac in inr vbn tosig torep mag2 mag1 mag0 vss

* unit sinks from the 50 uA bias diode at the same length: 1.9 uA each at tt, under the 1:24 of
* the widths, since the narrow unit's threshold sits above that of the diode's 3 um fingers
XU0 n0 vbn vss vss sg13_lv_nmos w=0.5u l=2u
XU1A n1 vbn vss vss sg13_lv_nmos w=0.5u l=2u
XU1B n1 vbn vss vss sg13_lv_nmos w=0.5u l=2u
XU2A n2 vbn vss vss sg13_lv_nmos w=0.5u l=2u
XU2B n2 vbn vss vss sg13_lv_nmos w=0.5u l=2u
XU2C n2 vbn vss vss sg13_lv_nmos w=0.5u l=2u
XU2D n2 vbn vss vss sg13_lv_nmos w=0.5u l=2u

* bit switches
XS0 sum mag0 n0 vss sg13_lv_nmos w=0.5u l=0.13u
XS1 sum mag1 n1 vss sg13_lv_nmos w=0.5u l=0.13u
XS2 sum mag2 n2 vss sg13_lv_nmos w=1u l=0.13u

* side steering, small to keep the inputs light
XSS in tosig sum vss sg13_lv_nmos w=1u l=0.13u
XSR inr torep sum vss sg13_lv_nmos w=1u l=0.13u
.ends offset_dac
