Offset loop released with the source at 100 to 400 uA
=====================================================

Seen
  With the follower V-to-I the wake-up runs (``en`` rising with ``loop_en`` high, and a 1 us supply
  ramp with both tied high; 5 ns steps, nominal devices) started the source at 250 to 415 uA, against
  the 50 uA row, or left it in a dead zone for tens of microseconds, in turn:

  ============================================  ==========================================
  Hold as tried                                  Worst start
  ============================================  ==========================================
  g at a replica of the follower's gate          100 uA at ff_cold, dead zone at ss_cold
  amplifier on one signal with the reset of x    290 uA at ff_cold
  precharge of the sense node from outb          415 uA at ss_cold (sense 60 mV short)
  follower as a diode at its standing current    48 uA at ff_hot
  ============================================  ==========================================

Cause
  The source's current is 8 times the difference of two currents of 17 uA, so the hold point must
  be right to a fraction of a microampere. A replica missed it by a few. The amplifier, switched on
  while x was still tied to the sense node, ran open loop and charged the integrator. outb's 59 kOhm
  sagged 130 mV under the precharge's current at ss_cold. Held with e near g, the follower's NMOS sink
  carried up to 5 uA more than at the dark point, where e sits at 0.1 to 0.2 V.

Fix
  The release runs in three steps: the reset and precharge open on ``run``; the amplifier and the
  follower follow 250 ns later (``drive``, a NAND of ``run`` and its RC-delayed copy, so the hold
  still comes at once); the source's filter is released another 250 ns later (``open``), which did
  not move the peak at ff_hot (47.7 against 48.4 uA) and stays as a guard against the amplifier's
  start. What set the peak is the hold current: held, the
  follower is a diode at its standing current less 2.1 uA, so the source starts just off and the
  dead zone is a few millivolts of ``s``. The precharge comes from outr, the replica's output ahead of
  its low-pass. Source's peak after this: 6 to 35 uA over the five corners, nominal devices.
