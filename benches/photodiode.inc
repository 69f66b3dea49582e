* Photodiode and bond: bench model, ideal elements
* iph draws the photocurrent out of in; its DC value is set by the bench or the tester.
iph in ret dc 0 ac 1
cdiode in ret 125f
cstray in ret 125f
* 2 nH bond with Q = 30 at 1.5 GHz
lbond ret bond 2n
rbond bond 0 0.63
