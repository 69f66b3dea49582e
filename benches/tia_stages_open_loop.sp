tia_stages_open_loop: low-frequency gain of the signal stage with the feedback loop opened
* Each stage biases itself through 200 kOhm of rppd from its output to its input, so the input
* sits at its closed-loop level in the dark; 50 pF of cap_cmim holds the input to the drive,
* which opens the loop above a few kHz. The gain is read at 1 MHz as |v(out)/v(in)|.
* The output carries about 25 fF (cap_cmim): the array's end at out with its damping cap, and
* the CML gate. The bench's own current sources feed kit-device mirrors in the way that
* bias_mirror does: a load finger as a diode, and a cascode copy over a copy of M1 in triode.
vsupply vdd 0 dc {vdd}
xstages in inr out outr vcas vbp vdd 0 tia_stages

* load bias: one of the 16 load fingers at 62.5 uA, so 1 mA in the signal stage
ibp vbp 0 dc 62.5u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.2u
* cascode bias: holds M1's drain near its saturation voltage plus 0.1 V, fed as bias_mirror's feed
icb vdd vcas dc 30u
xmc2 vcas vcas x 0 sg13_lv_nmos w=1u l=0.13u
xmc1a x vcas m 0 sg13_lv_nmos w=0.4u l=0.13u ng=2
xmc1b m vcas 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=2

* signal stage: DC path, AC drive, load
xrbias out in 0 rppd w=0.5u l=400u
xchold in drive cap_cmim w=183u l=183u
vdrive drive 0 dc 0 ac 1
xcload out 0 cap_cmim w=4.1u l=4.1u

* replica stage: biased the same way, input held quiet
xrbiasr outr inr 0 rppd w=0.5u l=400u
xcholdr inr 0 cap_cmim w=183u l=183u
xcloadr outr 0 cap_cmim w=2.9u l=2.9u
* half the signal stage's load

.control
set num_threads=1
op
echo "in_v = $&v(in)"
echo "out_v = $&v(out)"
echo "vcas_v = $&v(vcas)"
echo "vbp_v = $&v(vbp)"
ac lin 1 1e6 1e6
let gain = mag(v(out))/mag(v(in))
echo "gain = $&gain"
.endc
.end
