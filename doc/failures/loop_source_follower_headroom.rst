V-to-I follower without headroom at ss_cold
===========================================

Seen
  The first V-to-I stage of the offset loop, a source follower under a diode, did not fit in the
  headroom at ss_cold.

Cause
  The follower's gate-source voltage stood in series with the diode's, two gate-source drops under
  1.08 V at -40 C.

Fix
  The amplifier drives the mirror's gate, so the mirror input XMP1 is the common-source stage of the
  local loop that forces the integrator's voltage across 6.4 kOhm of rppd (XRV) to vss: 62.5 uA at
  0.4 V, 500 uA out of the source at 1 to 8.
