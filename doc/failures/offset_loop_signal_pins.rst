Offset loop's wiring on the TIA's nets
=======================================

Seen
  With offset_loop's extraction in the macro's simulations, the TIA at tt with the loop off lost
  bandwidth (1.931 to 1.826 GHz), gained peaking (1.07 to 1.22 dB) and input noise (242.6 to
  249.3 nA). The extraction put 12.5 fF of wiring on ``out``, 8.3 fF on ``in``, 9.8 fF on ``inr``
  and 9.5 fF on ``outr``, against about 200 fF on the output node and 370 fF on the input.

Cause
  The four ports ran on Metal4 spines along the left edge, beside the other nets' spines, with a
  Metal3 track in each channel they reached. ``out`` also carried the integrator's switch, whose
  gate nets ``hold`` and ``run`` ran beside it (2.6 and 1.9 fF), and ``in`` coupled 1.1 fF to ``inr``.

Fix
  The integrator's first rhigh unit XRI1 now sits ahead of the switch, so ``out`` sees only its
  head; the switch and its wiring sit behind 125 kOhm. Each port ends at its device at the right
  edge on a short Metal2 stub, with no track or spine: XRI1's bottom head, and the drains of XMS,
  XMST and XPA, each alone in its own well at the end of its row. ``inr`` is three rows below ``in``.

  =====  ==========  ==========  ===========================================
  Net    Before, fF  After, fF   What remains
  =====  ==========  ==========  ===========================================
  out    12.5        0.31        the head's pad and the stub, to vss
  in     8.3         4.42        XMS's own metal: vdd 3.11, gs 0.99, vss 0.32
  inr    9.8         0.70        XMST's drain strip
  outr   9.5         1.44        XPA's drain strip beside its source pa (0.90)
  =====  ==========  ==========  ===========================================

  What stays on ``in`` is XMS itself. Magic counts metal over an NWell as capacitance to the well's
  net, so ``in`` sees vdd through its eight 2 um drain strips beside the source strips and the well,
  and gs through the gate fingers beside them; narrowing the Metal2 bar that joins the drains from
  0.6 to 0.26 um took only 0.14 fF off (4.56 to 4.42 fF), since its fringe dominates.
