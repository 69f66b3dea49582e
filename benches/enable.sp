enable: supply current with en low, then wake-up from the enable edge
* The supply ramps with en low; en rises at 3 us through the harness's 1 kOhm with a 50 ps edge.
* The bench's 50 uA bias source stays on throughout and flows from vdd into the ibias pin, which
* en low pulls to vss; it is taken out of the supply current, since it is the bench's, not the macro's.
vsupply vdd 0 pwl(0 0 1u {vdd})
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc
.csparam supply = {vdd}

.control
set num_threads=1
alter @ven[pwl] = [ 0 0 3u 0 3.00005u $&supply ]
let bias_current = @ibench[dc]
save v(out) v(outb) i(vsupply)
set wr_singlescale
set wr_vecnames
tran 0.5n 5u uic
meas tran supply_current avg i(vsupply) from=2.5u to=3u
let down = (-supply_current - bias_current)*1e6
echo "power_down_ua = $&down"
wrdata enable.txt v(out) v(outb)
.endc
.end
