* replica_rf: replica feedback, dummy photodiode load and output low-pass
.subckt replica_rf outr inr outb vss

* Feedback of the signal array's unit (rppd w 0.5 um, l 7.62 um): four strings of two and one
* of three, 1.72 kOhm, within 1% of the signal array at code 7, so that an offset-trim current
* steps both sides alike.
XRF1A outr rf1 vss rppd w=0.5u l=7.62u
XRF1B rf1 inr vss rppd w=0.5u l=7.62u
XRF2A outr rf2 vss rppd w=0.5u l=7.62u
XRF2B rf2 inr vss rppd w=0.5u l=7.62u
XRF3A outr rf3 vss rppd w=0.5u l=7.62u
XRF3B rf3 inr vss rppd w=0.5u l=7.62u
XRF4A outr rf4 vss rppd w=0.5u l=7.62u
XRF4B rf4 inr vss rppd w=0.5u l=7.62u
XRF5A outr rf5a vss rppd w=0.5u l=7.62u
XRF5B rf5a rf5b vss rppd w=0.5u l=7.62u
XRF5C rf5b inr vss rppd w=0.5u l=7.62u
XCF outr inr cap_cmim w=2.72u l=2.72u
* damping: 10.3 fF from outr to inr after the strings' middle nodes, 17.3 ps with the resistor as before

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
