Abidi sizing, attempt 2: a quieter load
=======================================

Tried
  The PMOS load, the largest noise source, made quieter: 32 um by 0.3 um, gm/ID about 4 at tt against
  about 6, with the bias reference scaled alike, on the first-cut cascode bias and feedback array.
  ``sweep`` bench at tt, the stage scaled by finger count from 0.1 to 1 times 250 fF, the array at
  code 7.

Result
  The load's share of the input noise at tt fell from 133 to 112 nA, and the penalty to 1.86 dB, the
  best figure of the three attempts:

  =========  ==========  ===============  ===========
  Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
  =========  ==========  ===============  ===========
  0.1        252.4       1.78             1.35
  0.2        215.0       2.33             1.95
  0.3        194.9       2.48             2.54
  0.4        181.7       2.47             3.12
  0.5        171.8       2.39             3.71
  0.6        163.8       2.25             4.30
  0.7        156.8       2.08             4.89
  0.8        150.7       1.89             5.48
  0.9        145.1       1.70             6.07
  1.0        140.1       1.51             6.66
  =========  ==========  ===============  ===========

  215.0 nA at the chosen size (0.2) against 140.1 nA at the top of the sweep, 10 log10 of 1.535.

Not kept
  On the new cascode bias (a copy of the cascode over a triode copy of M1; note Transimpedance low at
  ss after trim, section Fix) the same load raised the Zt change from 1.2 V to 1.08 V at ss_cold from
  0.27 to 0.41 dB, against the 0.3 dB of row ``zt_supply_change``. The load's drain-source voltage is
  vdd minus Vgs1, 0.35 V at ss_cold, and the longer load's saturation voltage (0.35 V) meets it there.
  Peaking at ff_cold rose to 1.52 dB, against 1.5 dB.

Bound
  A quieter load needs a lower gm/ID and so a higher saturation voltage, and at 0.35 V this one already
  met its drain-source voltage at ss_cold. The sweep record's bound, worked on the design that followed
  the three attempts (80 um load, before the vbp filter change), not on this circuit (Input-device size
  sweep, section Where the minimum lies): at the chosen size the sources that the sweep does not scale
  give 151.5 nA, and the row allows at most 1.122 times the minimum, 151.9 nA, so even a stage with no
  noise would sit at least 0.49 dB above the minimum. Cutting the load's share by 21 nA, as here, left
  1.36 dB to go.

Since
  Every figure above was measured before the vbp filter change (11 pF behind 0.5 kOhm). On commit 9ef403c
  the sweep reads 1.91 dB at tt (Input-device size sweep, second table), and the same reasoning gives
  no bound there: the top of the sweep reads 157.7 nA, more than the 151.1 nA of the unscaled sources
  at the chosen size. The row stays unmet and in the pending list.
