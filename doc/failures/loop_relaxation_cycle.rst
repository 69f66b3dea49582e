Offset loop caught in a relaxation cycle after a large step
============================================================

Seen
  After the step from 100 uA back to 0 at ss_cold, ``s`` swung between 0 and 0.93 V at about 1 MHz and
  ``out - outb`` stayed near -100 mV (Miller capacitor 0.33 pF, V-to-I resistor 8.5 kOhm). With 0.66 pF,
  the ``loop_null`` deck at ff_cold (untrimmed, waking at 100 uA) read 4.4 mV in the CI run of effc28b,
  from a 0.8 MHz cycle of 14 mV peak to peak.

Cause
  The local loop through XMP1 has about 100 times more gain at full scale than in the dark. When a step
  turns the source off, XMP1 leaves conduction, the amplifier's output winds to its rail, and on the way
  back the loop overshoots to the other end.

Fix
  Miller capacitor 1.2 pF. At ff_cold 0.8 pF still cycled (1.96 mV) and 0.9 pF held; the loss of phase
  margin in the dark that the larger capacitor costs is recovered in the V-to-I resistor and the source's
  gate filter (loop_phase_margin_in_the_dark.rst).
