* cml_load: input pair of the post-amplifier, a bench load
.subckt cml_load inp inn outp outn itail vdd vss

* pair at 12 uA/um, so its Vgs sits well under the TIA's output common mode
XMA outn inp tail vss sg13_lv_nmos w=10u l=0.13u ng=5
XMB outp inn tail vss sg13_lv_nmos w=10u l=0.13u ng=5

* tail 0.4 mA, wide and long for a small saturation voltage
XMT tail itail vss vss sg13_lv_nmos w=40u l=0.5u ng=8
XMTD itail itail vss vss sg13_lv_nmos w=5u l=0.5u
* 50 uA in, 1:8

* loads, 1 kOhm
XRA vdd outn vss rppd w=2u l=7.3u
XRB vdd outp vss rppd w=2u l=7.3u
XCWA outn vss cparasitic c=10f
XCWB outp vss cparasitic c=10f
.ends cml_load
