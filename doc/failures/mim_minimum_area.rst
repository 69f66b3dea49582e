Smallest cap_cmim fails DRC
===========================

Seen
  The three compensation capacitors of rf_array were drawn at 1.14 um square, the kit's smallest width,
  and the kit's DRC deck flagged MIM.f.

Cause
  MIM.f asks for at least 1.30 um2 of MIM, and 1.14 um squared is 1.2996 um2.

Fix
  1.145 um square, in the schematic and in layout/draw_core.py; LVS matches.
