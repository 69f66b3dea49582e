Operating point of the closed offset loop that did not converge
================================================================

Seen
  With the offset loop on, the operating point of the whole circuit did not converge.

Cause
  The first release timer left its node t at vdd once released. The operating point is solved with the
  loop released, so that state is part of the solution.

Fix
  The timer capacitor goes to vdd and an NMOS sink from vbn discharges t, so t sits at vdd while lon is
  low, follows a supply ramp through its capacitor, and rests at vss once released. The operating point
  of the closed loop now converges by ngspice's gmin stepping.
