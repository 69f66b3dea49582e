* RC low-pass, 1 kOhm and 1 pF, corner 159.15 MHz
V1 in 0 dc 0.6 ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(out)
ac dec 10 1e6 1e10
wrdata readout_rc_ac.txt mag(v(out)) ph(v(out))
meas ac corner when vdb(out)=-3 fall=1
let gain = mag(v(out))
let lowest = gain[0]
echo "lowest_gain = $&lowest"
print gain[10]
wrdata readout_rc_complex.txt v(out)
.endc
.end
