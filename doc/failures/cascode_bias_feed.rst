Cascode bias feed that did not track
====================================

Seen
  Three first cuts of the new vcas branch missed. A 1.2 um NMOS mirrored from the 12 um input diode gave
  40% less than its ratio. A wide NMOS diode at L = 1 um ran in weak inversion and its mirror ratio rose
  25% from 1.08 V to 1.32 V. A feed at a constant current from ibias left the drain margin at ff_cold
  60 mV below that at ss_hot.

Cause
  The narrow mirror device and the weak-inversion diode were far from the input diode's operating point,
  so their current followed Vds and the threshold, not the ratio. A constant feed current cannot follow
  M1's saturation voltage, which moves with the load current over process and temperature.

Fix
  Long, wide mirror devices in strong inversion (L = 4 um), and a feed that follows a copy of half a load
  finger, so the triode copy of M1 carries a current in step with M1's own.
