rf_array_admittance: two-port admittance of the feedback array at every gain code
* out and in are held by ideal sources at the stage's input level (0.66 V at tt);
* -Y12 is the AC current into the in source per volt at out.
vsupply vdd 0 dc {vdd}
vout out 0 dc 0.66 ac 1
vin in 0 dc 0.66 ac 0
xarray out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd 0 rf_array

* leg gates as the decoder drives them: gon high and goff low switch a leg on
vgon3 gon3 0 dc 0
vgon2 gon2 0 dc 0
vgon1 gon1 0 dc 0
vgon0 gon0 0 dc 0
vgoff3 goff3 0 dc 0
vgoff2 goff2 0 dc 0
vgoff1 goff1 0 dc 0
vgoff0 goff0 0 dc 0

.control
set num_threads=1
let supply = @vsupply[dc]
* extremes over the codes, carried in variables since each analysis opens a new plot
set cmin = 1e9
set cmax = -1e9
set lossmax = -1e9
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $code
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  * a gain bit at 1 switches its leg off
  let on0 = supply*(1 - bit0)
  let on1 = supply*(1 - bit1)
  let on2 = supply*(1 - bit2)
  let on3 = supply*(1 - bit3)
  let off0 = supply*bit0
  let off1 = supply*bit1
  let off2 = supply*bit2
  let off3 = supply*bit3
  alter vgon0 dc = on0
  alter vgon1 dc = on1
  alter vgon2 dc = on2
  alter vgon3 dc = on3
  alter vgoff0 dc = off0
  alter vgoff1 dc = off1
  alter vgoff2 dc = off2
  alter vgoff3 dc = off3
  ac lin 1 10meg 10meg
  let g_low = real(i(vin))*1e6
  let c_low = imag(i(vin))/(2*pi*real(frequency))*1e15
  echo "g_10meg_code{$code}_us = $&g_low"
  echo "c_10meg_code{$code}_ff = $&c_low"
  set glow = "$&g_low"
  ac lin 1 1.5g 1.5g
  let g_high = real(i(vin))*1e6
  let c_high = imag(i(vin))/(2*pi*real(frequency))*1e15
  echo "g_1g5_code{$code}_us = $&g_high"
  echo "c_1g5_code{$code}_ff = $&c_high"
  let loss = 100*(1 - g_high/$glow)
  if c_high < $cmin
    set cmin = "$&c_high"
  end
  if c_high > $cmax
    set cmax = "$&c_high"
  end
  if loss > $lossmax
    set lossmax = "$&loss"
  end
end
let spread = $cmax - $cmin
echo "c_1g5_spread_ff = $&spread"
echo "g_1g5_loss_max_pct = $lossmax"
.endc
.end
