replica_rf_lowpass: replica feedback resistance, DC, and the corner of the output low-pass
* inr is held at the replica's input level in the dark (0.65 V) and outr 20 mV above it, as the
* replica stage holds them. The feedback resistance is the DC current from outr to inr over the
* voltage across it. The low-pass is driven from outr with inr held; its corner is where
* |v(outb)/v(outr)| falls 3 dB below its value at DC, which is one with no load on outb.
vinr inr 0 dc 0.65
voutr outr 0 dc 0.67 ac 1
xreplica outr inr outb 0 replica_rf

.control
set num_threads=1
op
let r = (v(outr) - v(inr)) / (-i(voutr)) / 1e3
echo "feedback_kohm = $&r"
ac dec 200 10k 100meg
meas ac corner_hz when vdb(outb)=-3.0103 fall=1
let corner = corner_hz / 1e6
echo "corner_mhz = $&corner"
.endc
.end
