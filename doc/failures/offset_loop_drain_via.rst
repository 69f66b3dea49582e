Drain via against the gate bar
==============================

Seen
  M1.b (0.18 um) at 22 places in offset_loop's rows: each a device with 0.5 um fingers.

Cause
  The Via1 on a drain strip sat at the finger's middle; its 0.58 um Metal1 pad reached 0.04 um past a
  0.5 um finger and came 0.16 um from the gate bar, which the kit's gate_bar draws 0.20 um above the finger.

Fix
  The drain via sits at most 0.27 um below the finger's top, which keeps the pad 0.18 um from the bar and
  0.18 um from the source bar below.
