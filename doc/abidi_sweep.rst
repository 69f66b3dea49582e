Input-device size sweep
=======================

M1 is sized by Abidi's rule (On the Choice of Optimum FET Size in Wide-Band Transimpedance Amplifiers,
section The Noise Minimum): its Cgs + Cgd is one fifth of the 250 fF of photodiode and stray, about
50 fF. We take that capacitance from the gate admittance of an AC run (``make tables``), because the PSP
operating-point capacitances read about a third of it. At 1 mA and Vgs near 0.66 V the table gives
1.5 fF/um, so M1 is 34 um wide.

The ``sweep`` bench scales the whole signal stage (M1, cascode, load) by finger count, so gm/ID stays
fixed, while Cg runs from 0.1 to 1 times 250 fF. The feedback array stays at code 7, untrimmed. Each
point is an operating point, an AC run and a noise run at tt.

Results of ``signoff run`` on 2026-12-22 (schematic, tt):

=========  ==========  ============  ==========
Cg / 250f  noise (nA)  bandwidth     power (mW)
=========  ==========  ============  ==========
0.1        269.1       1.69 GHz      1.40
0.2        225.3       2.16 GHz      2.01
0.3        201.3       2.25 GHz      2.63
0.4        185.4       2.19 GHz      3.24
0.5        173.3       2.04 GHz      3.85
0.6        163.6       1.85 GHz      4.47
0.7        155.3       1.64 GHz      5.08
0.8        148.2       1.43 GHz      5.70
0.9        141.9       1.24 GHz      6.31
1.0        136.3       1.09 GHz      6.92
=========  ==========  ============  ==========

The chosen size (0.2) sits 2.18 dB (10 log10 of the noise ratio) above the sweep's minimum, which lies at
the top of the sweep, against the specification's 0.5 dB. The row is unmet and stays in the pending list.

Why the minimum moves
---------------------

Abidi's optimum assumes that Rf falls as Cg grows, to hold the bandwidth. The sweep holds Rf and gm/ID
fixed instead, so the stage's current, and with it gm, grows in proportion to Cg. The channel noise
referred to the input then falls as (Cg + Cs)^2 / Cg times 1/gm, which keeps falling across the sweep,
while the bandwidth peaks near 0.3 and falls below 1.5 GHz above 0.8.

Attempts
--------

1. First-cut stage (load 48 um by 0.2 um, cascode 24 um): 2.04 dB. With the wider cascode that the
   ss corners needed: 2.18 dB.

Two more attempts are to be recorded before the row is declared out of reach.
