Resistor ends into a shared channel
===================================

Seen
  With the resistor row moved over the PMOS row and its ends brought down in Metal2 into that row's
  channel, to save the resistors' own channel, LVS merged drive, g and rv2 into one net, and DRC
  flagged M2.b at one place in the channel.

Cause
  The channel then took Metal2 from both sides: the PMOS row's terminals rising to their tracks and
  the resistors' ends coming down to theirs. Where a riser and a drop shared a column, their
  Metal2 overlapped between the two tracks.

Fix
  The resistors' ends come down in Metal4, as the capacitors' plates do, and the script stops when
  two Metal4 drops into one channel come closer than 0.7 um. The resistor row starts 0.9 um left of
  the capacitors, which keeps every end at least 0.7 um from the capacitors' tabs.
