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
  The cascode was doubled to 48 um (21 uA/um), so it needs 60 mV less gate voltage, and the bias diode
  with it, and the degeneration resistor went from 10 to 10.9 kOhm. The drop from 1.2 V to 1.08 V is now
  0.30 dB. In the full sign-off run the lowest sample reads 63.00 dBOhm (ss_cold sample 5), so the row is
  met with no margin to spare. The vcas branch still loses current at 1.08 V; a bias that holds M1's
  drain voltage independent of the supply is the next step when the corners are closed.
