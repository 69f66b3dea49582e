Singular matrix during the offset search
========================================

Seen
  Six of twenty mismatch samples at tt stopped the trim with "Warning: singular matrix: check nodes
  n.xdut.xrf.xr0g.nr1#i2 and n.xdut.xrf.xr0f.nr1#i2". The session treats that line as a failed
  analysis, as it must, so the sample gave no figures.

Cause
  When a feedback leg's transmission gate is off, the leg's far end connects only to the gate's junctions,
  whose conductance is near zero, so the first Newton step from the previous solution can find the matrix
  singular. ngspice then recovers by gmin stepping, but the reading cannot be told apart from a failure.

Fix
  ``rshunt=1e12`` in the simulator options ([spice] in the configuration) puts 1 TOhm from every node to
  ground, about 0.6 pA at the input's potential and well under the leakage of the kit's junctions. The
  session still fails on any singular-matrix line, and none has been seen since.

Seen again
  After the offset loop's sense switch was added (commit c7aea66), ff_cold sample 4 stopped the trim
  bench's supply-change reading at -40 C with "Warning: singular matrix: check nodes xdut.xloop.ri1
  and vsupply#branch". ri1 sits between the integrator's first rhigh unit and its open switch. ngspice
  again recovered by gmin stepping.

Fix
  The trim bench's session sets ``noopiter``, so its operating points start with gmin stepping instead
  of a plain Newton iteration. The sample then trims as the others do (every trim row met in the CI run
  of 212746a), and the trim bench at tt printed the same figures to every digit, in 27 s against 36 s.
  Set in every session, the option also moved the loop bench's wake-up, which starts from the operating
  point with ``en`` low: at ss_cold sample 10 that transient stopped on "timestep too small" at the
  loop's release, so the other benches keep the plain start.
