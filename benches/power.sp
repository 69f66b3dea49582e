power: idle current, enabled and dark
.include benches/supply.inc
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc

.control
set num_threads=1
* Idle current from a transient, since a failed operating point would silently become one.
tran 2n 3u
meas tran supply_current avg i(vsupply) from=2.5u to=3u
meas tran supply_voltage avg v(vdd) from=2.5u to=3u
let power = -supply_current*supply_voltage*1e3
echo "power_mw = $&power"
.endc
.end
