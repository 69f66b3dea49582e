Short fingers' strips left open
===============================

Seen
  The first extraction of bias_mirror did not match: the outer strips of XMC1B and the dummies
  beside the cascode copy were separate nets, not vss, though Metal1 ran from each to the rail.

Cause
  For a 0.2 um finger the kit's PCell widens the Activ to 0.3 um at the contacts and draws the
  Metal1 strips from 0.02 to 0.28 um. The kit's extend() starts at the device's edge (y = 0), so
  it left a 20 nm gap under every strip carried down.

Fix
  layout/bias_mirror.py carries strips from their middle height; every finger width then overlaps.
