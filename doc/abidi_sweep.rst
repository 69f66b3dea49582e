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

Results of ``make sweep`` on 2026-12-23, before the vbp filter change (tt; the schematic of the stage
with the drawn cell's extracted wiring, scaled alike):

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

The row's figure is 10 log10 of the integrated noise-current ratio, so its 0.5 dB allows a current
ratio of 1.122, a noise-power ratio of 1.259. In this table the chosen size (0.2) reads 234.8 nA and the
minimum, at the top of the sweep, 135.4 nA: a current ratio of 1.734, 2.39 dB. The row is unmet and
stays in the pending list.

After the vbp filter change (11 pF behind 0.5 kOhm, design review E1) the same bench reads 1.913 dB
(``signoff sim signoff/postdiode_tia.toml sweep --corner tt --samples 0`` at commit 9ef403c):

=========  ==========  ===============  ===========
Cg / 250f  noise (nA)  bandwidth (GHz)  power (mW)
=========  ==========  ===============  ===========
0.1        282.8       1.55             1.51
0.2        244.9       1.91             2.14
0.3        223.1       1.99             2.78
0.4        207.9       1.96             3.41
0.5        196.0       1.89             4.05
0.6        186.1       1.80             4.68
0.7        177.7       1.70             5.31
0.8        170.2       1.59             5.95
0.9        163.6       1.47             6.58
1.0        157.7       1.36             7.21
=========  ==========  ===============  ===========

Where the minimum lies
----------------------

Abidi's optimum assumes that Rf falls as Cg grows, to hold the bandwidth. The sweep holds Rf and gm/ID
fixed instead, so the stage's current, and with it gm, grows in proportion to Cg. The channel noise of M1,
referred to the input, goes as 4kT gamma omega^2 (Cs + Cg)^2 / gm. The load and cascode are scaled with
M1, and their noise reaches the input through 1/gm1^2, so it has the same form. With gm in proportion to
Cg, the size-dependent part goes as (Cs + Cg)^2 / Cg, whose minimum is at Cg = Cs: the top of the sweep,
and beyond it once the stray of the array and wiring is counted.

The argument below uses the first table and the noise contribution table (doc/noise_contributions.rst),
both made on 2026-12-23 before the vbp filter change. The noise table is the same circuit at the chosen
size and totals the same 234.8 nA: the stage that the sweep scales (M1, load and cascode) gives 179.4 nA,
and the sources that it leaves alone (feedback array, bias, replica, switches and the rest) 151.5 nA.
Their noise powers stand at 1.40 to 1.

* With the chosen size held and the minimum where it is, the row allows at most 135.4 times 1.122,
  151.9 nA, at the chosen size: 42% of the noise power it has.
* If the other sources stayed fixed across the sweep and the stage's noise power fell by
  (300^2 / 50) / (500^2 / 250) = 1.8 from 50 fF to 250 fF, the penalty would be 0.65 dB, and 0.5 dB would
  need the stage's share cut from 1.40 to 0.86 of the rest, by 1.6 times in noise power.
* The sweep does not follow that form: the whole circuit at the top of the sweep (135.4 nA) reads less
  than the other sources alone at the chosen size (151.5 nA), so they fall across the sweep as well.
  The bandwidth column shows why: it falls from 2.02 GHz at the chosen size to 0.96 GHz at the top,
  inside the 1.5 GHz over which the noise is integrated.
* A stage with no noise at all would therefore leave the chosen size at 151.5 nA against a minimum of at
  most 135.4 nA, at least 0.49 dB above it.

So in the table's run the row could be met, if at all, only by a signal stage that adds almost no
noise, and the stage's noise has bounds of its own: a quieter load is limited by its headroom (vdd minus
Vgs1, 0.35 V at ss_cold), and more current in M1 at the same width moves it toward triode at 1.08 V
(attempts 2 and 3). For that circuit the row is out of reach under the sweep's conditions.

After the vbp filter change the same reasoning gives no bound. The noise contributions on the same
commit (``signoff sim signoff/postdiode_tia.toml noise_contributions --corner tt --samples 0``) total
244.9 nA, with 192.7 nA from the stage and 151.1 nA from the rest; the top of the sweep now reads
157.7 nA at 1.36 GHz, more than the rest alone at the chosen size. The figures at hand therefore do not
show whether the row is out of reach on the present circuit; it stays unmet at 1.913 dB.

Attempts
--------

Each attempt also has its own design-failure note, Abidi sizing, attempt 1 to 3, with its circuit, its
table where one was recorded, and why it was not kept.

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

All three attempts came before the vbp filter change. The design since keeps a wider load (80 um by
0.2 um), chosen for the supply drift and ff peaking, not for this row; its figures are the two tables at
the top. The row stays printed as unmet with its best figure.
