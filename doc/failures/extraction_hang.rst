Extraction that never finished
==============================

Seen
  ``signoff run signoff/rf_array.toml`` sat in Magic's extraction for over ten minutes with no progress.

Cause
  A wrong rppd head coordinate in layout/draw_core.py left two Metal1 shapes 0.05 um apart. A GDS of
  just those two rectangles hangs Magic the same way.

Fix
  The script reads the head positions from the PCell's own geometry instead of computing them.
