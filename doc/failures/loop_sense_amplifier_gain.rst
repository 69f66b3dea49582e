One-stage sense amplifier short of gain
=======================================

Seen
  With a one-stage sense amplifier the offset loop left out - outb several millivolts off over its range.

Cause
  The kit's NMOS keeps only about 2 V of Early voltage even at 2 um, so the one stage had a gain near 60.

Fix
  Two stages: the pair and its loads, then a PMOS common-source stage with its NMOS load and a 0.33 pF
  Miller capacitor. The gain is about 2000.
