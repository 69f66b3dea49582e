loop_null: mean of out - outb with the offset loop on at 100 uA of average photocurrent, untrimmed
* We take a transient rather than an .op, because the .op solves the closed loop for some balance
* point without showing that the loop reaches it, and a failed .op silently becomes a transient one.
* The loop starts held, with its source off and out 120 to 145 mV above outb, and must null that
* itself once loop_en rises. At 25 us the slow corners were still 1.7 to 1.9 mV off and falling, so
* the run lasts 40 us.
.include benches/supply.inc
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc
.csparam supply = {vdd}

.control
set num_threads=1
alter iph dc = 100u
alter @vloop_en[pwl] = [ 0 0 1u 0 1.00005u $&supply ]
save v(out) v(outb)
* DC quantities only, so 50 ns steps serve; they damp the local loop's MHz mode, which the ripple
* row's 5 ns runs (benches/loop_stability.py) look for over the whole range
tran 50n 40u 0 50n
let stage = v(out) - v(outb)
meas tran stage_mean avg stage from=39u to=40u
let null = abs(stage_mean)*1e3
echo "loop_null_mv = $&null"
.endc
.end
