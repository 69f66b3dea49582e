Slow wake-up of the offset loop from a supply ramp
==================================================

Seen
  From a 1 us supply ramp with en and loop_en tied high, the loop took 11.4 us at tt to wake up
  (``loop_transient`` bench, ``wake_supply_us``).

Cause
  The sense node and the integrator started at 0 V, each behind its 1 MOhm and 3 pF.

Fix
  A precharge path (XPA, XPB) from out to the sense node while the loop is held; the integrator's reset
  makes its node follow. The wake-up from the supply ramp fell to 3.0 us at tt. With the loop off both
  switches are open.
