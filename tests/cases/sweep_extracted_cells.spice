* Cells file in the form that an extracted tia_stages takes: flat, devices named by the extractor
.subckt tia_stages in inr out outr vcas vbp vdd vss
X0 d1 in vss vss sg13_lv_nmos ad=0.5p pd=2.9u as=0.5p ps=2.9u w=2.12u l=0.13u
X1 vss in d1 vss sg13_lv_nmos ad=0.5p pd=2.9u as=0.5p ps=2.9u w=2.12u l=0.13u
X2 out vcas d1 vss sg13_lv_nmos ad=0.5p pd=2.9u as=0.5p ps=2.9u w=2u l=0.13u
X3 out vbp vdd vdd sg13_lv_pmos ad=0.5p pd=2.9u as=0.5p ps=2.9u w=3u l=0.2u
X4 d1r inr vss vss sg13_lv_nmos ad=0.5p pd=2.9u as=0.5p ps=2.9u w=2.12u l=0.13u
C0 in vss 3.1f
C1 out vss 4.2f
C2 d1 vss 1.7f
C3 d1 a_12_34# 0.6f
C4 in out 2e-15
.ends
.subckt rf_array out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd vss
X0 out in vss rppd w=0.5u l=19.2u
C0 out in 0.4f
.ends
