headroom: M1's drain margin and the cascode bias feed from 1.0 to 1.32 V
* At each supply: V(d1) minus M1's saturation voltage (PSP vdss), the vcas feed current, vcas, and
* the bias current drawn from vdd (the block's PMOS and the 50 uA bench current).
* At 1.2 and 1.08 V: the 10 MHz transimpedance, out minus outb at gain code 7, on the same die.
.include benches/supply.inc
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc

* M1's saturation voltage from a bench copy at its gate and drain voltages, because a drawn
* tia_stages has no device of M1's schematic name
ecopygate copygate 0 in 0 1
ecopydrain copydrain 0 xdut.xstages.d1 0 1
xcopy copydrain copygate 0 0 sg13_lv_nmos w=34u l=0.13u ng=16

* The bias block's PMOS currents from bench copies at its node voltages, for the same reason
* (each copy draws its own mismatch, so in a sample these read the die only roughly)
efeed feeddrain 0 xdut.xbias.cb 0 1
efeedgate feedgate 0 xdut.xbias.pr 0 1
xfeed feeddrain feedgate vdd vdd sg13_lv_pmos w=176u l=2u ng=11
ereference referencenode 0 xdut.xbias.pd 0 1
xreference referencenode referencenode vdd vdd sg13_lv_pmos w=5u l=0.2u
ecopyload loadcopy 0 xdut.xbias.la 0 1
ecopyloadgate loadgate 0 xdut.vbp 0 1
xloadcopy loadcopy loadgate vdd vdd sg13_lv_pmos w=2.5u l=0.2u
efeedreference feedreference 0 xdut.xbias.pr 0 1
xfeedreference feedreference feedreference vdd vdd sg13_lv_pmos w=64u l=2u ng=4

.control
set num_threads=1
set worst = 1e3
foreach supply 1.0 1.04 1.08 1.2 1.32
  * the pins follow the supply; gain code 7
  alter vsupply dc = $supply
  alter vcml dc = $supply
  alter ven dc = $supply
  alter vgain0 dc = $supply
  alter vgain1 dc = $supply
  alter vgain2 dc = $supply
  op
  * margin, feed and bias current
  let margin = (v(xdut.xstages.d1) - @n.xcopy.nsg13_lv_nmos[vdss]) * 1e3
  let feed = abs(i(efeed)) * 1e6
  let bias = (abs(i(ereference)) + abs(i(ecopyload)) + abs(i(efeedreference)) + abs(i(efeed)) + abs(@ibench[dc])) * 1e6
  let vcas_op = v(xdut.vcas)
  if margin < $worst
    set worst = "$&margin"
  end
  let tag = floor($supply * 100 + 0.5)
  set tag = "$&tag"
  if $tag = 100
    set name = "1v00"
  end
  if $tag = 104
    set name = "1v04"
  end
  if $tag = 108
    set name = "1v08"
  end
  if $tag = 120
    set name = "1v20"
  end
  if $tag = 132
    set name = "1v32"
  end
  echo "d1_margin_mv_$name = $&margin"
  echo "vcas_branch_ua_$name = $&feed"
  echo "vcas_v_$name = $&vcas_op"
  echo "bias_ua_$name = $&bias"
  if $tag = 108
    ac lin 1 10meg 10meg
    let zt = db(v(out) - v(outb))
    set ztlow = "$&zt"
    echo "zt_dbohm_1v08 = $ztlow"
  end
  if $tag = 120
    ac lin 1 10meg 10meg
    let zt = db(v(out) - v(outb))
    set ztnominal = "$&zt"
    echo "zt_dbohm_1v20 = $ztnominal"
  end
end
let drift = abs($ztnominal - $ztlow)
echo "d1_margin_min_mv = $worst"
echo "zt_drift_db = $&drift"
.endc
.end
