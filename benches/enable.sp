enable: supply current with en low, then wake-up from the enable edge after a long and a short power-down
* Long: the run starts from the operating point with en low, as after any length of power-down; the
* supply current is read there, and en rises at 200 ns through the harness's 1 kOhm with a 50 ps
* edge. Short: the supply ramps with en low, and en rises at 3 us. Both wake-ups are judged against
* the operating point with en high.
* The bench's 50 uA bias source stays on throughout and flows from vdd into the ibias pin, which
* en low pulls to vss; it is taken out of the supply current, since it is the bench's, not the macro's.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc
.csparam supply = {vdd}

.control
set num_threads=1
let bias_current = @ibench[dc]
save v(out) v(outb) i(vsupply)
op
let operating_out = v(out)
let operating_outb = v(outb)
echo "operating_out_v = $&operating_out"
echo "operating_outb_v = $&operating_outb"
set wr_singlescale
set wr_vecnames

* long power-down
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @ven[pwl] = [ 0 0 200n 0 200.05n $&supply ]
* 1 ns steps: outb's low-pass sets a wake-up near a microsecond
tran 1n 2.2u
meas tran supply_current avg i(vsupply) from=50n to=200n
let down = (-supply_current - bias_current)*1e6
echo "power_down_ua = $&down"
wrdata enable_long.txt v(out) v(outb)

* short power-down, 2 us after the ramp
alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @ven[pwl] = [ 0 0 3u 0 3.00005u $&supply ]
tran 0.5n 5u uic
wrdata enable.txt v(out) v(outb)
.endc
.end
