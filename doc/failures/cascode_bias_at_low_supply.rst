Transimpedance low at ss after trim
===================================

Seen
  The first full sign-off run trimmed every die to 1496 Ohm at 27 C and 1.2 V, but at ss_cold and ss_hot
  (1.08 V) the transimpedance read 62.79 to 63.09 dBOhm, 23 of 40 samples under the 63.0 dBOhm limit.

Cause
  The cascode bias branch is fed by a PMOS mirror whose drain sits at vcas, about 0.9 V. At 1.08 V that
  PMOS nears triode, its current falls and vcas drops by about 50 mV, so M1's drain fell to 0.19 V against
  a saturation voltage of 0.21 V. M1 left saturation, the loop gain fell from about 26 to 16, and Zt
  fell by 0.42 dB between 1.2 V and 1.08 V on the same die.

Tried
  A wider load (64 um, L 0.2 um) gained 0.06 dB. A longer load (96 um, L 0.3 um) gained 0.08 dB but
  raised peaking to 1.3 dB at tt. Neither was kept.

Fix
  The cascode was doubled to 48 um (21 uA/um), so it needs 60 mV less gate voltage. That left the lowest
  sample at 63.00 dBOhm (ss_cold sample 5), met with no margin, so the vcas branch was then replaced.
  vcas now comes from a copy of the cascode over a triode copy of M1, fed by a wide, long PMOS near weak
  inversion whose current follows a copy of the load. V(d1) sits 80 to 90 mV above M1's saturation
  voltage at each corner's own supply, and at least 40 mV over 1.0 to 1.32 V (``headroom`` bench, row
  ``drain_margin``). The Zt change from 1.2 V to 1.08 V at ss_cold fell from 0.35 to 0.28 dB. With an
  ideal, fixed vcas it is still 0.25 dB, so the rest is not the cascode bias: the loop gain falls as the
  load's drain-source voltage (vdd minus Vgs1, 0.35 V at ss_cold) nears its saturation voltage.
