* Stand-in front end for the trim chain: ideal amplifiers, behavioural trims
* Signal: Zt = (A/(1+A)) / (g_step*(55.6 - gain code)), A = 2000, g_step = 14.4 uS
* Offset: 2 uA a step into the signal input (side 0) or the replica input (side 1)

vsupply vdd 0 1.2

* Pin drivers behind 1 kOhm
ven en_drive 0 0
ren en_drive en 1k
vgain0 gain0_drive 0 0
rgain0 gain0_drive gain0 1k
vgain1 gain1_drive 0 0
rgain1 gain1_drive gain1 1k
vgain2 gain2_drive 0 0
rgain2 gain2_drive gain2 1k
vgain3 gain3_drive 0 0
rgain3 gain3_drive gain3 1k
voffset0 offset0_drive 0 0
roffset0 offset0_drive offset0 1k
voffset1 offset1_drive 0 0
roffset1 offset1_drive offset1 1k
voffset2 offset2_drive 0 0
roffset2 offset2_drive offset2 1k
voffset3 offset3_drive 0 0
roffset3 offset3_drive offset3 1k

* Pin inputs, switching at half the supply
benable enable 0 v = v(en) > v(vdd)/2 ? 1 : 0
bgaincode gaincode 0 v = (v(gain0) > v(vdd)/2 ? 1 : 0) + (v(gain1) > v(vdd)/2 ? 2 : 0)
+ + (v(gain2) > v(vdd)/2 ? 4 : 0) + (v(gain3) > v(vdd)/2 ? 8 : 0)
boffsetmagnitude offsetmagnitude 0 v = (v(offset0) > v(vdd)/2 ? 1 : 0)
+ + (v(offset1) > v(vdd)/2 ? 2 : 0) + (v(offset2) > v(vdd)/2 ? 4 : 0)
boffsetside offsetside 0 v = v(offset3) > v(vdd)/2 ? 1 : 0

* Signal amplifier
iph in 0 dc 0
vrefsignal refsignal 0 0.55
bampsignal out 0 v = v(enable) * 2000 * (v(refsignal) - v(in))
bfeedback out in i = v(out, in) * 14.4u * (55.6 - v(gaincode))
boffsetsignal in 0 i = v(enable) * (1 - v(offsetside)) * 2u * v(offsetmagnitude)

* Replica amplifier and its low-pass
vrefreplica refreplica 0 0.5574
bampreplica outr 0 v = v(enable) * 2000 * (v(refreplica) - v(inr))
rfeedbackreplica outr inr 1.5k
boffsetreplica inr 0 i = v(enable) * v(offsetside) * 2u * v(offsetmagnitude)
rlowpass outr outb 80k
clowpass outb 0 2p

* Tester loads
rtesterout out 0 1e15
rtesteroutb outb 0 1e15
itesteroutb outb 0 dc 0

.end
