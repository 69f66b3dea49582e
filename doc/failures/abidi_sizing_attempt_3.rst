Abidi sizing, attempt 3: more current in M1
===========================================

Tried
  M1 at 1.5 mA instead of 1 mA at the same width (34 um, about 50 fF), for a higher fT, with the load
  widened by half to carry the current: 72 um by 0.2 um. First-cut cascode bias and feedback array.
  ``sweep`` bench at tt, the stage scaled by finger count from 0.1 to 1 times 250 fF, the array at
  code 7.

Result
  The noise at the chosen size fell from 225.3 nA (attempt 1, wider cascode) to 214.5 nA, but the larger
  sizes gained more, and the penalty rose to 2.36 dB:

  =========  ==========  ===============  ===========
  Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
  =========  ==========  ===============  ===========
  0.1        264.1       1.69             1.98
  0.2        214.5       2.00             2.89
  0.3        189.0       1.94             3.79
  0.4        172.3       1.74             4.70
  0.5        160.0       1.48             5.61
  0.6        150.3       1.24             6.51
  0.7        142.3       1.05             7.42
  0.8        135.5       0.90             8.33
  0.9        129.7       0.79             9.23
  1.0        124.6       0.70             10.14
  =========  ==========  ===============  ===========

  214.5 nA at the chosen size (0.2) against 124.6 nA at the top of the sweep, 10 log10 of 1.722.

Not kept
  M1's Vgs rose to 0.78 V at ss_cold, its drain fell below its saturation voltage, and the loop gain
  fell from 15 to 9. Power at the chosen size rose from 2.01 mW (attempt 1's table) to 2.89 mW.

Bound
  More current at the same width lowers the noise at every size, and the larger sizes gain more, so the
  penalty grows; it also moves M1 toward triode at 1.08 V, as here at ss_cold. The sweep record's bound,
  worked on the design that followed the three attempts (80 um load, before the vbp filter change), not
  on this circuit (Input-device size sweep, section Where the minimum lies): at the chosen size the
  sources that the sweep does not scale give 151.5 nA, and the row allows at most 1.122 times the
  minimum, 151.9 nA, so even a stage with no noise would sit at least 0.49 dB above the minimum.

Since
  Every figure above was measured before the vbp filter change (11 pF behind 0.5 kOhm). On commit 9ef403c
  the sweep reads 1.91 dB at tt (Input-device size sweep, second table), and the same reasoning gives
  no bound there: the top of the sweep reads 157.7 nA, more than the 151.1 nA of the unscaled sources
  at the chosen size. The row stays unmet and in the pending list.
