* One-pole loop with DC loop gain 100 and a pole at 318.3 kHz, broken by a Tian probe
* loop gain = A * Rin / (R1 + Rin) / (1 + s (R1 || Rin) C1)
E1 e 0 0 v 200
R1 e x 1k
C1 x 0 1n
Vprobe v x dc 0 ac 1
Iprobe 0 v dc 0 ac 0
Rin v 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
wrdata voltage_run.txt real(ac1.v(v)) imag(ac1.v(v)) real(ac1.i(vprobe)) imag(ac1.i(vprobe))
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
wrdata current_run.txt real(ac2.v(v)) imag(ac2.v(v)) real(ac2.i(vprobe)) imag(ac2.i(vprobe))
.endc
.end
