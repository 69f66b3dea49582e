startup: 1 us supply ramp with enable high, against the die's own operating point
* The outputs' final values are the DC operating point of the same circuit at the full supply.
* The end of a short record hides a slow tail: the held offset loop's sense network once charged
* through outb for tens of microseconds, and the record's last 100 ns read as settled.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc

.control
set num_threads=1
save v(out) v(outb)
op
let operating_out = v(out)
let operating_outb = v(outb)
echo "operating_out_v = $&operating_out"
echo "operating_outb_v = $&operating_outb"
set wr_singlescale
set wr_vecnames
tran 0.5n 4u uic
wrdata startup.txt v(out) v(outb)
.endc
.end
