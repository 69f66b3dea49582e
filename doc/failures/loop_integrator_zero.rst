Offset loop crossover set by a proportional path
================================================

Seen
  The first integrator put the offset loop's crossover near 400 kHz, above the 250 kHz that the low
  corner of out - outb may reach.

Cause
  The integrator's zero was not cancelled: with 1 MOhm from outb and 3 pF to the V-to-I node on one
  input of the amplifier and out directly on the other, the stage was PI-like, and out reached the
  source through a proportional path with a gain near 2 as well as through the integral one. That path
  set the crossover.

Fix
  The same 1 MOhm and 3 pF as a low-pass from out to the amplifier's other input (the sense node). The
  zero then cancels and the loop integrates out - outb alone, a balanced integrator.
