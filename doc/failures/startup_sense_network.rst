outb held by the offset loop's sense network after power-up
==========================================================

Seen
  With ``loop_en`` low, `out` settled at once after power-up and `outb` did not. Runs outside the
  project's benches (trimmed codes, the operating point as the final value) put `outb` within 2 mV
  15.3 us after a 1 us supply ramp at ss_hot and 16.8 us at ss_cold, and after a long power-down
  11.6 mV off 1 us after ``en`` rose at ss_cold. The startup and enable decks judged each output
  against the mean of the last 100 ns of a short record, which hid the slow tail: the startup row read
  427 ns at ss_cold, and the enable deck held ``en`` low for only 2 us after the ramp.

  Once the decks judged against the operating point (commit 36c8d3a, extracted macro, nominal devices,
  code 0), start-up missed at tt and at the four ss corners and crossings, where `outb` ended the
  3 us record 3.3 to 3.9 mV low; the wake-up from the operating point with ``en`` low missed at all nine
  corners, `outb` still 2.1 to 12.6 mV off 3 us after ``en``.

Cause
  With ``lon`` low the precharge switch XPA is off, while XPB and the reset switches keep the loop held.
  The held sense network (XRS1 to XRS18, 2.25 MOhm, with XCS and, through the reset switches, XCI, 6 pF
  in all) then hung on `outb` alone and charged through it with a time constant near 13 us, and its
  current through replica_rf's 59 kOhm took `outb` several millivolts low. In a copy of the top level
  without the loop's instance, `outb` settled in 217 to 413 ns (runs outside the benches).

Fix
  A transmission gate (XSON, XSOP) at the head of the sense string opens with ``lon`` low, and XSGN then
  ties the head to vss, so with the loop off nothing of the loop hangs on `outb`. With ``lon`` high the
  gate adds a few kOhm to 2.25 MOhm, as the integrator's own switch does. The sense node now starts a
  wake-up with the loop on from vss, as it did after a long power-down before, and the precharge from
  `outr` brings it up during the hold.

  After the fix (the startup and enable benches of the CI run of 2d30cf3, which has the circuit of
  c7aea66; extracted macro, nominal devices, code 0, every corner and crossing): start-up 72 to 390 ns,
  the record's end within 3.3 uV of the operating point; wake-up 660 to 881 ns after the short
  power-down and 467 to 998 ns after a long one. The last is the replica low-pass itself: in
  power-down `outb` sits about 0.36 V above its operating point and falls with a time constant near
  150 ns once the bias is up, about 250 ns after ``en``, so it meets 1000 ns at ss_hot with 2 ns to
  spare.
