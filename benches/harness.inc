* Whole-circuit harness: bias, trim pins, tester and post-amplifier loads; the supply source is the bench's

ibench vdd ibias dc 50u
xdut in out outb ibias gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0 en loop_en vdd 0 postdiode_tia

* trim pins, driven through 1 kOhm
vgain3 gain3_drive 0 dc 0
vgain2 gain2_drive 0 dc 0
vgain1 gain1_drive 0 dc 0
vgain0 gain0_drive 0 dc 0
voffset3 offset3_drive 0 dc 0
voffset2 offset2_drive 0 dc 0
voffset1 offset1_drive 0 dc 0
voffset0 offset0_drive 0 dc 0
ven en_drive 0 dc {vdd}
vloop_en loop_en_drive 0 dc 0
rgain3 gain3_drive gain3 1k
rgain2 gain2_drive gain2 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
roffset3 offset3_drive offset3 1k
roffset2 offset2_drive offset2 1k
roffset1 offset1_drive offset1 1k
roffset0 offset0_drive offset0 1k
ren en_drive en 1k
rloop_en loop_en_drive loop_en 1k

* tester input, attached only while trimming
rtesterout out 0 1e15
rtesteroutb outb 0 1e15
itesteroutb outb 0 dc 0

* post-amplifier input pair on its own supply, outside the power figure
vcml vddcml 0 dc {vdd}
itail vddcml tail_bias dc 50u
xcml out outb cmlp cmln tail_bias vddcml 0 cml_load
