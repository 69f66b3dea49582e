Loop wake-up stopped at the release on the extracted macro
==========================================================

Seen
  With every analog block extracted, the loop bench's wake-up from a 1 us supply ramp stopped with
  "Timestep too small ... trouble with node ibias" at the loop's release, about 2 us after the ramp,
  at 50 ns a step: ss_cold samples 15 and 18 (and two samples at ff_cold and ff_hot on a singular
  matrix at the operating point) in one signoff run. The extraction then coupled the loop's ``drive`` to
  vbn by 12 fF and the bias block's ``enb`` to ``ibias`` by 12 fF.

Cause
  The release's edges kick the bias lines through the layout's coupling, and at 50 ns a step ngspice
  could not follow the kick from that step's solution in the worst sample.

Fix
  The loop and bias layouts keep vbn and ibias away from switched nets (doc/failures/
  offset_loop_bias_coupling.rst, bias_mirror_enable_coupling.rst), which removed the other three
  failures; sample 18 at ss_cold still stopped at 50 ns, and passes at 20 ns and at 10 ns a step, with the
  same figures (wake-up 5.85 us, source peak 5.49 uA). The wake-ups run at 20 ns.
