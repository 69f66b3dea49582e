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
XWIRING in out outb inr outr vbp vcas vbn vss core_wiring
.ends postdiode_tia

* core_wiring: metal between the blocks, which no block's extraction holds
* Half perimeter of each net's ports and pins in the floor plan, at 0.1 fF/um (layout/floor_plan.py,
* table in the README). in and out leave on the macro's right edge; vbp, vcas and vbn climb from
* the core to the bias block above the offset loop, and outb crosses the loop to its sense input.
.subckt core_wiring in out outb inr outr vbp vcas vbn vss
XCIN in vss cparasitic c=10.3f
XCOUT out vss cparasitic c=6.2f
XCOUTB outb vss cparasitic c=19.7f
XCINR inr vss cparasitic c=9.1f
XCOUTR outr vss cparasitic c=13.1f
XCVBP vbp vss cparasitic c=19.2f
XCVCAS vcas vss cparasitic c=19.3f
XCVBN vbn vss cparasitic c=28.0f
.ends core_wiring
