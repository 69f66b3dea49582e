Abidi sizing, attempt 1: the first-cut stage
============================================

Tried
  The first-cut signal stage, sized by Abidi's rule: M1 34 um by 0.13 um (16 fingers) at 1 mA, so
  that its Cgs + Cgd is about 50 fF, a fifth of the 250 fF of photodiode and stray; an NMOS cascode
  24 um by 0.13 um; a PMOS load 48 um by 0.2 um at gm/ID near 6. The ``sweep`` bench scaled the stage
  by finger count from 0.1 to 1 times 250 fF, at tt, on the schematic, with the feedback array at
  code 7, untrimmed.

Result
  2.04 dB against the row's 0.5 dB. Only the figure was kept; the sweep table of this run is not
  recorded.

  The ss corners then needed the cascode doubled to 48 um (21 uA/um) for its gate to fit under 1.08 V
  (note Transimpedance low at ss after trim, section Fix). With it the penalty rose to 2.18 dB. Its
  table, from the sweep record as first written on 2026-12-22 (commit e621b82, schematic, tt):

  =========  ==========  ===============  ===========
  Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
  =========  ==========  ===============  ===========
  0.1        269.1       1.69             1.40
  0.2        225.3       2.16             2.01
  0.3        201.3       2.25             2.63
  0.4        185.4       2.19             3.24
  0.5        173.3       2.04             3.85
  0.6        163.6       1.85             4.47
  0.7        155.3       1.64             5.08
  0.8        148.2       1.43             5.70
  0.9        141.9       1.24             6.31
  1.0        136.3       1.09             6.92
  =========  ==========  ===============  ===========

  The minimum lies at the top of the sweep: 225.3 nA at the chosen size (0.2) against 136.3 nA,
  10 log10 of 1.653.

Kept
  Kept at the time, with the wider cascode. The load was later widened to 80 um by 0.2 um for the supply
  drift and ff peaking, not for this row; the design of the sweep record's first table, with that
  load, read 2.39 dB before the vbp filter change.

Bound
  With Rf and gm/ID held, the stage's gm grows with Cg, so its input-referred noise goes as
  (Cs + Cg)^2 / Cg and its minimum lies at Cg = Cs, at the top of the sweep or beyond it. The bound was
  worked on the design that followed the three attempts (80 um load, before the vbp filter change), not
  on this circuit (Input-device size sweep, section Where the minimum lies): at the chosen size the
  sources that the sweep does not scale give 151.5 nA, and the row allows at most 1.122 times the
  minimum, 151.9 nA. A stage with no noise at all would still sit at least 0.49 dB above the minimum,
  so the row needs a signal stage that adds almost no noise. A quieter load is limited by its headroom
  (attempt 2), more current in M1 at the same width by its saturation at 1.08 V (attempt 3).

Since
  Every figure above was measured before the vbp filter change (11 pF behind 0.5 kOhm). On commit 9ef403c
  the sweep reads 1.91 dB at tt (Input-device size sweep, second table), and the same reasoning gives
  no bound there: the top of the sweep reads 157.7 nA, more than the 151.1 nA of the unscaled sources
  at the chosen size. The row stays unmet and in the pending list.
