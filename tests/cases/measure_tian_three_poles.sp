* Three equal poles at 159.15 kHz with DC loop gain 4, broken by a Tian probe
* loop gain = A * Rin / (Rout + Rin) / (1 + s R C)^3
E1 e 0 0 v 8
R1 e n1 1k
C1 n1 0 1n
E2 b1 0 n1 0 1
R2 b1 n2 1k
C2 n2 0 1n
E3 b2 0 n2 0 1
R3 b2 n3 1k
C3 n3 0 1n
E4 b3 0 n3 0 1
Rout b3 x 1k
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
