Loop-gain runs with the photocurrent's AC source on
===================================================

Seen
  The first stability run gave 1330 V at the probe in the voltage-injection run.

Cause
  The photodiode file gives iph an AC magnitude of 1 for the transimpedance runs, so it drove the loop
  during both probe runs.

Fix
  The stability deck sets iph's AC magnitude to 0 before the probe runs.
