node_capacitance: capacitance of in and out in the whole circuit, both nodes held at the dark level
* Each node is driven in turn by an AC source while the other is held, so the figure is the node's
* own capacitance to everything else, without the loop's Miller gain.
.include benches/supply.inc
.include circuit/postdiode_tia.spice
.include benches/harness.inc
.include benches/photodiode.inc

vholdin in 0 dc 0.66 ac 0
vholdout out 0 dc 0.66 ac 0

.control
set num_threads=1
alter @iph[acmag] = 0
alter @vholdin[acmag] = 1
ac lin 1 100meg 100meg
let cin = imag(i(vholdin)) / (2 * pi * 100e6) * -1e15
echo "c_in_ff = $&cin"
alter @vholdin[acmag] = 0
alter @vholdout[acmag] = 1
ac lin 1 100meg 100meg
let cout = imag(i(vholdout)) / (2 * pi * 100e6) * -1e15
echo "c_out_ff = $&cout"
.endc
.end
