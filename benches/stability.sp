stability: loop gain of the signal and replica loops by Tian's method
* The blocks are wired as in postdiode_tia, with a probe at the output of each stage:
* vprobe in series (voltage run) and iprobe into the loaded side (current run).
.include benches/supply.inc
.include circuit/postdiode_tia.spice
.include benches/photodiode.inc

ibench vdd ibias dc 50u
xstages in inr out_stage outr_stage vcas vbp vdd 0 tia_stages
vprobe_signal out out_stage dc 0 ac 0
iprobe_signal 0 out dc 0 ac 0
vprobe_replica outr outr_stage dc 0 ac 0
iprobe_replica 0 outr dc 0 ac 0
xrf out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd 0 rf_array
xreplica outr inr outb 0 replica_rf
xwiring in out outb inr outr vbp vcas vbn 0 core_wiring
xdac in inr vbn tosig torep mag2 mag1 mag0 0 offset_dac
xbias ibias en enb vbp vcas vbn vdd 0 bias_mirror
xloop out outb in inr outr lon lonb vbn vdd 0 offset_loop
xdecoder gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0 en loop_en
+ gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 mag2 mag1 mag0 tosig torep enb lon lonb vdd 0 trim_decoder

* trim pins through 1 kOhm; offset code 0
vgain gain_drive 0 dc 0
rgain3 gain_drive gain3 1k
rgain2 gain_drive gain2 1k
rgain1 gain_drive gain1 1k
rgain0 gain_drive gain0 1k
voffset offset_drive 0 dc 0
roffset3 offset_drive offset3 1k
roffset2 offset_drive offset2 1k
roffset1 offset_drive offset1 1k
roffset0 offset_drive offset0 1k
ven en_drive 0 dc {vdd}
ren en_drive en 1k
* offset loop off
vloop_en loop_en_drive 0 dc 0
rloop_en loop_en_drive loop_en 1k

* post-amplifier input pair
vcml vddcml 0 dc {vdd}
itail vddcml tail_bias dc 50u
xcml out outb cmlp cmln tail_bias vddcml 0 cml_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
alter @iph[acmag] = 0

* gain codes 0 and 15, each loop, voltage run then current run
foreach code 0 15
  if $code = 0
    alter vgain dc = 0
  else
    alter vgain dc = supply
  end
  alter @vprobe_signal[acmag] = 1
  ac dec 40 1e5 1e11
  wrdata signal_{$code}_voltage.txt real(v(out)) imag(v(out)) real(i(vprobe_signal)) imag(i(vprobe_signal))
  alter @vprobe_signal[acmag] = 0
  alter @iprobe_signal[acmag] = 1
  ac dec 40 1e5 1e11
  wrdata signal_{$code}_current.txt real(v(out)) imag(v(out)) real(i(vprobe_signal)) imag(i(vprobe_signal))
  alter @iprobe_signal[acmag] = 0
  alter @vprobe_replica[acmag] = 1
  ac dec 40 1e5 1e11
  wrdata replica_{$code}_voltage.txt real(v(outr)) imag(v(outr)) real(i(vprobe_replica)) imag(i(vprobe_replica))
  alter @vprobe_replica[acmag] = 0
  alter @iprobe_replica[acmag] = 1
  ac dec 40 1e5 1e11
  wrdata replica_{$code}_current.txt real(v(outr)) imag(v(outr)) real(i(vprobe_replica)) imag(i(vprobe_replica))
  alter @iprobe_replica[acmag] = 0
end
.endc
.end
