rf_array_switch_drift: feedback resistance at codes 0, 7 and 15, cold and low against 27 C and 1.2 V
* One die, ss devices: the corner's own temperature and supply against 27 C and 1.2 V, where
* trim is found. in is held at the stage's input level in the dark at the corner (0.725 V at
* -40 C and 1.08 V; operating point of the whole circuit at ss, 2026-12-22), and out 20 mV
* above it, about the middle of the trim's photocurrents. Code 15 has every leg off, so no
* switch is in its path: dividing by it removes the rppd's own temperature coefficient, common
* to all units, and leaves what the switches move. A third run at 27 C and 1.2 V puts in at
* its own level there (0.705 V) and is printed for information.
vsupply vdd 0 dc {vdd}
vout out 0 dc 0.745
vin in 0 dc 0.725
xarray out in 0 0 0 0 goff3 goff2 goff1 goff0 vdd 0 rf_array

* goff low switches a leg on
vgoff3 goff3 0 dc 0
vgoff2 goff2 0 dc 0
vgoff1 goff1 0 dc 0
vgoff0 goff0 0 dc 0

.control
set num_threads=1
let step = 0.02
* condition 0: the corner; 1: 27 C and 1.2 V, in as at the corner; 2: 27 C and 1.2 V, in at 0.705 V
foreach condition 0 1 2
  if $condition = 1
    option temp=27
    alter vsupply dc = 1.2
  end
  if $condition = 2
    alter vin dc = 0.705
    let level = 0.705 + step
    alter vout dc = $&level
  end
  let supply = @vsupply[dc]
  foreach code 00 07 15
    let code = $code
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    let level = bit3*supply
    alter vgoff3 dc = $&level
    let level = bit2*supply
    alter vgoff2 dc = $&level
    let level = bit1*supply
    alter vgoff1 dc = $&level
    let level = bit0*supply
    alter vgoff0 dc = $&level
    op
    let r = (v(out) - v(in)) / (-i(vout))
    set r{$condition}_{$code} = "$&r"
    echo "r{$condition}_code{$code}_ohm = $&r"
  end
end
* change of R(code)/R(15) from 27 C and 1.2 V to the corner, in percent
let change00 = abs(($r0_00/$r0_15)/($r1_00/$r1_15) - 1)*100
let change07 = abs(($r0_07/$r0_15)/($r1_07/$r1_15) - 1)*100
let drift = max(change00, change07)
let rppd = abs($r0_15/$r1_15 - 1)*100
let moving00 = abs(($r0_00/$r0_15)/($r2_00/$r2_15) - 1)*100
let moving07 = abs(($r0_07/$r0_15)/($r2_07/$r2_15) - 1)*100
let moving = max(moving00, moving07)
echo "switch_change_code00_pct = $&change00"
echo "switch_change_code07_pct = $&change07"
echo "rppd_change_pct = $&rppd"
echo "switch_change_in_moving_pct = $&moving"
echo "switch_drift_pct = $&drift"
.endc
.end
