* Signal stage in the schematic's form, split for a common-centroid array
.subckt tia_stages in inr out outr vcas vbp vdd vss
XM1A d1 in vss vss sg13_lv_nmos w=8.5u l=0.13u ng=4
XM1B d1 in vss vss sg13_lv_nmos w=8.5u l=0.13u ng=4
XM2 out vcas d1 vss sg13_lv_nmos w=48u l=0.13u ng=24
XM3 out vbp vdd vdd sg13_lv_pmos w=48u l=0.2u ng=16
XM1RA d1r inr vss vss sg13_lv_nmos w=8.5u l=0.13u ng=4
XM2R outr vcas d1r vss sg13_lv_nmos w=24u l=0.13u ng=12
XM3R outr vbp vdd vdd sg13_lv_pmos w=24u l=0.2u ng=8
.ends tia_stages
