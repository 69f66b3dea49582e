* replica_rf: replica feedback, dummy photodiode load and output low-pass
.subckt replica_rf outr inr outb vss

* Six 9.9 kOhm units in parallel, 1.65 kOhm, equal to the signal array at code 7,
* so that an offset-trim current steps both sides alike.
XRF1 outr inr vss rppd w=0.5u l=19.2u
XRF2 outr inr vss rppd w=0.5u l=19.2u
XRF3 outr inr vss rppd w=0.5u l=19.2u
XRF4 outr inr vss rppd w=0.5u l=19.2u
XRF5 outr inr vss rppd w=0.5u l=19.2u
XRF6 outr inr vss rppd w=0.5u l=19.2u
XCF outr inr cap_cmim w=2.6u l=2.6u
* damping, as in the signal array

* dummy input capacitance
XCIN inr vss cap_cmim w=9.1u l=9.1u
* 125 fF gives the replica loop the dominant input pole that the photodiode gives the signal loop

* output low-pass, 59 kOhm and 2 pF, 1.35 MHz
XRL1 outr l1 vss rppd w=0.5u l=19.2u
XRL2 l1 l2 vss rppd w=0.5u l=19.2u
XRL3 l2 l3 vss rppd w=0.5u l=19.2u
XRL4 l3 l4 vss rppd w=0.5u l=19.2u
XRL5 l4 l5 vss rppd w=0.5u l=19.2u
XRL6 l5 outb vss rppd w=0.5u l=19.2u
XCL outb vss cap_cmim w=36.5u l=36.5u
* The corner is set by start-up (settling within 1 us); 2 pF keeps kT/C near 30 nA in band.
.ends replica_rf
