MOS capacitor too far from its well tie
=======================================

Seen
  KLayout's deck flagged LU.a (P+ Activ in NWell more than 20 um from an NWell tie) at the top
  of the MOS capacitor XCM, whose 40 um fingers stand on the vdd tie below them. Vertical ties
  added up both sides then failed LU.d (tie Activ more than 6 um beyond a contact), since the
  kit's ntap() puts one row of contacts across its middle.

Cause
  The capacitor is 40 um tall with a tie only at its foot; ntap() is made for horizontal strips.

Fix
  1 um ties up both sides of the capacitor (17.8 um to its middle at most), joined to the vdd
  rail, with a row of contacts every 2 um.
