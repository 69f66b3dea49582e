Peaking close to the limit at ff_cold
=====================================

Seen
  With about 5 fF across the feedback array, peaking at ff_cold reached 1.48 dB in the mismatch run,
  against a limit of 1.5 dB, once the wider cascode had raised the loop gain.

Cause
  At ff_cold gm1 is highest and the bond's resonance lifts the source current, so the loop is least damped
  there, as the design review predicted.

Fix
  The damping capacitor grew to 2.1 um by 2.1 um (about 7 fF). Peaking at ff_cold is now at most
  1.34 dB, and the bandwidth at ss_hot at least 1.74 GHz.
