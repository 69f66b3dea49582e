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
  let feed = abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[ids]) * 1e6
  let bias = (abs(@n.xdut.xbias.xmbp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmlc.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmpr.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[ids]) + abs(@ibench[dc])) * 1e6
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
