Offset loop phase margin under 60 deg in the dark
=================================================

Seen
  The first loop read 58.0 deg at ff_hot in the dark. After the first fixes, ff_cold read 59.8 deg in
  its worst of 20 samples (0.66 pF Miller), and 60.75 deg with 1.2 pF.

Cause
  In the dark the source carries only the standing current, so XMP1 carries an eighth of it in weak
  inversion and the local loop's gain is about I / (Gm n Ut), a few hundredths. Its bandwidth then
  falls towards the outer crossover, and a sample whose offset the source must cancel carries less.
  The outer crossover is also highest at ff, where the integrator's rhigh is lowest.

Fix
  Twice the sense amplifier's current; 4 uA of standing current instead of 2.7 uA; a V-to-I resistor of
  8.6 kOhm of rsil and rppd (a smaller Gm, and a temperature coefficient that cancels the integrator's);
  and a source-gate filter whose second section has four times the resistance and a quarter of the
  capacitance, which lifts its lower pole from 0.38/RC to about 0.6/RC. At ff_cold with nominal devices
  the margin went from 65.4 to 73.3 deg at the same noise; settling at ss became 15.8 us.
