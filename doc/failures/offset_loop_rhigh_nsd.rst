rhigh units fail Rhi.b
======================

Seen
  The first draw of offset_loop placed its rhigh units with kit.resistor, and the kit's DRC deck flagged
  Rhi.b (pSD and nSD must be identical) on every unit, 100 places.

Cause
  The rhigh PCell already carries nSD equal to its pSD (0.18 um beyond the body's sides) and its own
  EXTBlock. kit.resistor adds nSD 0.2 um beyond the sides, 0.02 um wider than the pSD.

Fix
  layout/offset_loop.py places the units from the PCell alone; Magic still extracts every rhigh, with its
  own length, and LVS matches.
