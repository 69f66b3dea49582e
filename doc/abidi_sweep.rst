Input-device size sweep
=======================

M1 is sized by Abidi's rule (On the Choice of Optimum FET Size in Wide-Band Transimpedance Amplifiers,
section The Noise Minimum): its Cgs + Cgd is one fifth of the 250 fF of photodiode and stray, about
50 fF. We take that capacitance from the gate admittance of an AC run (``make tables``), because the PSP
operating-point capacitances read about a third of it. At 1 mA and Vgs near 0.66 V the table gives
1.5 fF/um, so M1 is 34 um wide.

The ``sweep`` bench scales the whole signal stage (M1, cascode, load) by finger count, so gm/ID stays
fixed, while Cg runs from 0.1 to 1 times 250 fF. The feedback array stays at code 7, untrimmed. Each
point is an operating point, an AC run and a noise run at tt. The bench always scales the schematic of
tia_stages, also once the cell is drawn, because an extracted stage has the extractor's device names and
sizes; the rest of the circuit is the run's own netlist. ``make sweep`` runs it and prints its table.

Results of ``make sweep`` on 2026-12-23, the design as it stands (tt; the schematic of the stage with
the drawn cell's extracted wiring, scaled alike):

=========  ==========  ===============  ===========
Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
=========  ==========  ===============  ===========
0.1        281.2       1.69             1.51
0.2        234.8       2.02             2.14
0.3        208.3       2.03             2.77
0.4        190.0       1.94             3.41
0.5        176.2       1.79             4.04
0.6        165.1       1.62             4.67
0.7        155.9       1.43             5.31
0.8        148.1       1.25             5.94
0.9        141.3       1.10             6.58
1.0        135.4       0.96             7.21
=========  ==========  ===============  ===========

The chosen size (0.2) sits 2.39 dB (10 log10 of the noise ratio) above the sweep's minimum, which lies
at the top of the sweep, against the specification's 0.5 dB. The row is unmet and stays in the pending
list.

Where the minimum lies
----------------------

Abidi's optimum assumes that Rf falls as Cg grows, to hold the bandwidth. The sweep holds Rf and gm/ID
fixed instead, so the stage's current, and with it gm, grows in proportion to Cg. The channel noise of M1,
referred to the input, goes as 4kT gamma omega^2 (Cs + Cg)^2 / gm. The load and cascode are scaled with
M1, and their noise reaches the input through 1/gm1^2, so it has the same form. With gm in proportion to
Cg, the size-dependent part goes as (Cs + Cg)^2 / Cg, whose minimum is at Cg = Cs: the top of the sweep,
and beyond it once the stray of the array and wiring is counted. The bandwidth falls at the large sizes
too (about 1.0 GHz at 250 fF), which trims the integrated noise further there.

From 50 fF to 250 fF the size-dependent power falls by (300^2 / 50) / (500^2 / 250), a factor of 1.8.
For the penalty to stay under 0.5 dB (a power ratio of 1.122), that part must be at most about a third of
the fixed noise (feedback array, replica, bias, switches) at 50 fF. The noise contribution table
(doc/noise_contributions.rst) puts M1, load and cascode together at about 1.4 times the fixed part, so
the row needs the size-dependent noise power cut by a factor of about four at the same 50 fF. A quieter
load is bounded by its headroom (vdd minus Vgs1, 0.35 V at ss_cold), and more current in M1 at the same
width moves it toward triode at 1.08 V, so no change within the other rows comes near that.

Attempts
--------

1. First-cut stage (load 48 um by 0.2 um, cascode 24 um): 2.04 dB. With the wider cascode that the
   ss corners needed: 2.18 dB. Kept at the time.

2. Quieter load: 32 um by 0.3 um (gm/ID about 4 at tt, against about 6), with the bias reference scaled
   alike, on the first-cut cascode bias and feedback array. The load's share at tt fell from 133 to
   112 nA and the penalty to 1.86 dB, the best figure so far. Not kept: on the new cascode bias the
   same load raised the Zt change from 1.2 V to 1.08 V at ss_cold from 0.27 to 0.41 dB, because its
   saturation voltage (0.35 V) meets its drain-source voltage there, and ff_cold peaking rose to 1.52 dB.

   =========  ==========  ===============  ===========
   Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
   =========  ==========  ===============  ===========
   0.1        252.4       1.78             1.35
   0.2        215.0       2.33             1.95
   0.3        194.9       2.48             2.54
   0.4        181.7       2.47             3.12
   0.5        171.8       2.39             3.71
   0.6        163.8       2.25             4.30
   0.7        156.8       2.08             4.89
   0.8        150.7       1.89             5.48
   0.9        145.1       1.70             6.07
   1.0        140.1       1.51             6.66
   =========  ==========  ===============  ===========

3. M1 at 1.5 mA at the same width (50 fF), for a higher fT, with the load widened by half to carry it
   (72 um by 0.2 um), on the first-cut cascode bias and array. The noise at 50 fF fell from 225 to
   214.5 nA, but the penalty rose to 2.36 dB, because the larger sizes gained more. Not kept: M1's
   Vgs rose to 0.78 V at ss_cold, its drain fell below its saturation voltage and the loop gain fell
   from 15 to 9.

   =========  ==========  ===============  ===========
   Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
   =========  ==========  ===============  ===========
   0.1        264.1       1.69             1.98
   0.2        214.5       2.00             2.89
   0.3        189.0       1.94             3.79
   0.4        172.3       1.74             4.70
   0.5        160.0       1.48             5.61
   0.6        150.3       1.24             6.51
   0.7        142.3       1.05             7.42
   0.8        135.5       0.90             8.33
   0.9        129.7       0.79             9.23
   1.0        124.6       0.70             10.14
   =========  ==========  ===============  ===========

The design since keeps a wider load (80 um by 0.2 um), chosen for the supply drift and ff peaking, not
for this row; its figure is the table at the top. After three recorded attempts and the analysis above,
the row is out of reach under the sweep's conditions. It stays printed as unmet with its best figure.
