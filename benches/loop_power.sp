loop_power: supply power with the offset loop off, then on, enabled and dark
* loop_en rises at 3 us through the harness's 1 kOhm with a 50 ps edge; the loop releases about
* 2.3 us later and has settled well before the second window.
.include benches/supply.inc
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc
.csparam supply = {vdd}

.control
set num_threads=1
alter @vloop_en[pwl] = [ 0 0 3u 0 3.00005u $&supply ]
save i(vsupply) v(vdd)
* Idle current from a transient, since a failed operating point would silently become one.
tran 5n 20u
meas tran current_off avg i(vsupply) from=2.5u to=3u
meas tran voltage_off avg v(vdd) from=2.5u to=3u
meas tran current_on avg i(vsupply) from=19u to=20u
meas tran voltage_on avg v(vdd) from=19u to=20u
let power_off = -current_off*voltage_off*1e3
let power_on = -current_on*voltage_on*1e3
let loop_power = power_on - power_off
echo "power_loop_off_mw = $&power_off"
echo "power_loop_on_mw = $&power_on"
echo "loop_power_mw = $&loop_power"
.endc
.end
