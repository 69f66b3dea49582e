startup: 1 us supply ramp with enable high
vsupply vdd 0 pwl(0 0 1u {vdd})
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc

.control
set num_threads=1
save v(out) v(outb)
set wr_singlescale
set wr_vecnames
tran 0.5n 4u uic
wrdata startup.txt v(out) v(outb)
.endc
.end
