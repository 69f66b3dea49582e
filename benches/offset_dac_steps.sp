offset_dac_steps: current sunk at each magnitude code, to the signal side and once to the replica side
* in and inr are held at the stage's input level in the dark (0.65 V). vbn comes from 50 uA into
* a diode drawn as the bias mirror's XMB1 (12 um / 2 um in four 3 um fingers). The narrow unit's
* threshold sits above the diode's, so a unit carries less than its width ratio: the diode as
* one 12 um finger gave 1.48 uA at tt, as 24 units of 0.5 um 2.10 uA.
* Codes 0 to 7 run with tosig high and torep low; code 7 then runs once with the sides
* exchanged. Steps are judged against the mean step over the range.
vsupply vdd 0 dc {vdd}
vin in 0 dc 0.65
vinr inr 0 dc 0.65
ibias vdd vbn dc 50u
xmb vbn vbn 0 0 sg13_lv_nmos w=12u l=2u ng=4
xdac in inr vbn tosig torep mag2 mag1 mag0 0 offset_dac

vtosig tosig 0 dc {vdd}
vtorep torep 0 dc 0
vmag2 mag2 0 dc 0
vmag1 mag1 0 dc 0
vmag0 mag0 0 dc 0

.control
set num_threads=1
let supply = @vsupply[dc]
let sunk = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let code = $code
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vmag2 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vmag1 dc = $&level
  let level = supply*(code - 2*floor(code/2))
  alter vmag0 dc = $&level
  op
  let current = -i(vin)*1e6
  let sunk[code] = current
  echo "sunk_code{$code}_ua = $&current"
end
* replica side at code 7
alter vtosig dc = 0
alter vtorep dc = $&supply
op
let replica = -i(vinr)*1e6
let left = -i(vin)*1e6
echo "replica_code7_ua = $&replica"
echo "signal_off_code7_ua = $&left"
* steps against the mean step
let mean = (sunk[7] - sunk[0])/7
let worst = 0
let smallest = 10
foreach k 1 2 3 4 5 6 7
  let step = (sunk[$k] - sunk[$k - 1])/mean
  echo "step_code{$k}_lsb = $&step"
  let worst = max(worst, abs(step - 1))
  let smallest = min(smallest, step)
end
echo "mean_step_ua = $&mean"
echo "smallest_step_lsb = $&smallest"
echo "step_error_lsb = $&worst"
.endc
.end
