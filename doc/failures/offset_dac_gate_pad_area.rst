Switch gate bars under the Metal1 area
======================================

Seen
  The first drawing of offset_dac failed M1.d (Metal1 area at least 0.09 um2) five times, once on
  the gate bar of each switch.

Cause
  A gate bar over one finger of 0.13 um is 0.32 by 0.26 um of Metal1, 0.083 um2. The sinks' bars
  pass because each carries a Via1 pad onto the vbn rail; the switches' bars carry only their labels.

Fix
  layout/offset_dac.py draws each switch's bar 0.1 um deeper as the pad that holds the gate's label
  (0.115 um2). DRC is clean.
