Offset loop's bias line beside its logic
========================================

Seen
  In the macro's wake-up runs with offset_loop's extraction, ngspice stopped on "timestep too small"
  in 2 of 100 mismatch samples at ss_cold. The extraction put 52 fF on ``vbn``, the bias line from
  the macro's 50 uA diode that also feeds the offset DAC, and 15.6 fF of it on the loop's logic:
  12.1 fF to ``drive``, 2.7 fF to ``t`` and 2.2 fF to ``pb``. At release ``drive`` steps by the
  supply and kicks ``vbn`` through its 12 fF.

Cause
  Each channel's tracks ran in the order quiet nets, supplies, other nets by name, logic by name, and
  the spines in the same order. ``vbn`` came last by name among the other nets, so its Metal3 track
  and its Metal4 spine lay beside ``drive``'s. Each of its gates (XL2, XMBN, XMT, XMLB, XTS, all
  2 um or longer) also rose in Metal2 from 0.45 um past the device, 0.34 um from the drain's rise,
  all the way up to the channel: 1.5 fF to ``g``, 1.5 fF to ``e`` and 1.9 fF to ``t``.

Fix
  ``vbn`` runs between ``vdd`` and ``vss`` in every channel and among the spines, after the quiet
  nets and before the rest. Its gates rise from the middle of the gate bar, a micron or more from
  the drain's and the source's rises. The cell's size, the signal ports and the quiet and logic
  tracks stay where they were; ``vbn``'s label moves with its spine.

  ================  ==========  ==========
  Pair              Before, fF  After, fF
  ================  ==========  ==========
  vbn to drive      12.09       0.12
  vbn to t          2.66        0.18
  vbn to pb         2.17        0.03
  vbn to logic      15.59       0.54
  vbn to g, e       1.53, 1.52  0.65, 0.70
  vbn in all        52.3        41.9
  ================  ==========  ==========

  What stays is ``vbn``'s rises beside the drains of its own devices, and Metal2 crossing Metal3.
