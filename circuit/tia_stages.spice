* tia_stages: signal and replica gain stages
.subckt tia_stages in inr out outr vcas vbp vdd vss

* signal stage, 1 mA
XM1 d1 in vss vss sg13_lv_nmos w=34u l=0.13u ng=16
* Cgs+Cgd about 50 fF from the AC gate admittance, a fifth of the 250 fF photodiode and stray
XM2 out vcas d1 vss sg13_lv_nmos w=48u l=0.13u ng=24
* cascode at 21 uA/um, wide for a low Vgs, so that its gate fits under 1.08 V at ss
XM3 out vbp vdd vdd sg13_lv_pmos w=80u l=0.2u ng=16
* load wide for a low saturation voltage: its drain sits at vdd minus Vgs1, 0.35 V at ss_cold

* replica stage, half width and half current
XM1R d1r inr vss vss sg13_lv_nmos w=17u l=0.13u ng=8
XM2R outr vcas d1r vss sg13_lv_nmos w=24u l=0.13u ng=12
XM3R outr vbp vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8

.ends tia_stages
