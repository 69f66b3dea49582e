Feedback legs that faded with the gain code
===========================================

Seen
  At ff devices with wcs passives (-40 C, 1.32 V), peaking ran from 0.91 dB at code 7 to 1.39 dB at
  code 0, and the capacitance from out to in at 1.5 GHz ran from 3.2 to 6.9 fF across the codes
  (``rf_array_admittance`` and ``peaking_codes`` benches, first array).

Cause
  The smallest leg was eight 9.9 kOhm units in series, 79 kOhm with about 15 fF of rppd, a low-pass near
  130 MHz, so at gigahertz it passed part of its conductance and lifted Zt. Each switch also took about
  10 ps times its leg's conductance off the capacitance from out to in. The NMOS halves of the
  transmission gates conducted only at ff, so the legs' weights moved with process too.

Fix
  One short unit (7.62 um), a main path of four two-unit strings, and the two small legs taken from the
  strings' middle taps, where a leg counts a quarter of its conductance, so no chain is longer than four
  units. PMOS switches only, and the smallest cap_cmim from out to the switched node of the two large
  legs to give back what the switch takes. The capacitance spread at 1.5 GHz fell to 0.44 fF and the
  conductance loss to 0.9%; peaking at every code at the crossing is now at most 1.03 dB.

  Fewer, longer units would only hide the effect: the kit's rppd model puts half of each unit's
  capacitance at its two ends, so one long unit shows no fade in simulation, though it fades on silicon.
