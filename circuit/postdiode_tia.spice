* postdiode_tia: the whole front end; connects the blocks
.subckt postdiode_tia in out outb ibias gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0 en loop_en vdd vss
XSTAGES in inr out outr vcas vbp vdd vss tia_stages
XRF out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd vss rf_array
XREPLICA outr inr outb vss replica_rf
XDAC in inr vbn tosig torep mag2 mag1 mag0 vss offset_dac
XBIAS ibias en enb vbp vcas vbn vdd vss bias_mirror
XLOOP out outb in inr outr lon lonb vbn vdd vss offset_loop
XDECODER gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0 en loop_en
+ gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 mag2 mag1 mag0 tosig torep enb lon lonb vdd vss trim_decoder
XWIRING in out inr outr vss core_wiring
.ends postdiode_tia

* core_wiring: metal between the blocks, which no cell's extraction holds
* From the floor plan at about 0.1 fF/um: in runs about 60 um (array, DAC, pad), out about 80 um
* (array, CML pair), inr and outr about 30 um each.
.subckt core_wiring in out inr outr vss
XCIN in vss cparasitic c=6f
XCOUT out vss cparasitic c=8f
XCINR inr vss cparasitic c=3f
XCOUTR outr vss cparasitic c=3f
.ends core_wiring
