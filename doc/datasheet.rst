postdiode-tia datasheet
=======================

postdiode-tia is a trimmed shunt-feedback transimpedance amplifier for the receive lane of a
multi-gigabit optical link, a hard macro on IHP SG13G2 with sg13_lv devices only. The photodiode's
cathode drives the gate of a common-source NMOS with a cascode and a PMOS load, and an rppd feedback
array with PMOS trim switches closes the loop from the drain back to the gate. No follower sits in
the loop, so the input and output both rest at one gate-source voltage in the dark and the stage fits
under 1.08 V at -40 C. The input device's Cgs + Cgd is about 50 fF, a fifth of the 250 fF of diode and
stray. A small capacitor across the array damps the loop against the 2 nH bond.

A replica stage at half width and half current, with a dummy input capacitor and the same feedback
resistance, sets the dark level of `outb`, and a 59 kOhm / 2 pF low-pass keeps its wideband noise off
that pin. The pair is pseudo-differential: photocurrent drawn out of `in` raises `out` above `outb` by
Iph times Zt, so the post-amplifier's CML pair sees a unipolar signal whose mean it must remove. A
binary current DAC on either input trims the offset, a 4-bit code trims the gain, and a combinational
decoder of kit cells gates every bias with `en`. Each die is trimmed once at 27 C and 1.2 V by the
test floor's script (tia/trim.py) and then holds its codes over supply and temperature.

The results table, the offset loop's section, the model table and the plots come from the
``signoff run signoff/postdiode_tia.toml`` that ``.ci/run`` made in a fresh clone of commit 2d30cf3
(2026-12-25), "the CI run" below, unless a row or sentence names another run. The noise contributions
and the sensitivity figures come from their own make targets and the older run of b8a67f2, as their
sections say. "Extracted macro" means all six analog blocks (tia_stages, rf_array, replica_rf,
offset_dac, bias_mirror, offset_loop) simulated from their drawn and extracted layouts (capacitance),
the decoder as the kit's cells, the CML pair as its schematic, and the metal between blocks as wire
loads estimated from the floor plan (core_wiring in circuit/postdiode_tia.spice). Rows with samples ran
20 fixed-seed mismatch samples at each corner they name. The plots are made by
scripts/datasheet_plots.py (``make plots``) from the CI run; CI makes them again from its own run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - in
     - analog in
     - photodiode cathode; rests at 0.58 to 0.73 V in the dark, by corner
   * - out
     - analog out
     - signal output, one gate of the CML pair
   * - outb
     - analog out
     - dark reference, the other gate; 59 kOhm in series, so a DC load only
   * - ibias
     - in
     - 50 uA bias current sourced into the pin; pulled to vss while en is low
   * - gain[3:0]
     - digital in
     - gain trim (table below)
   * - offset[3:0]
     - digital in
     - offset trim (table below)
   * - en
     - digital in
     - enable, active high
   * - loop_en
     - digital in
     - offset loop enable, active high, gated by en in the decoder (lon = en and loop_en); low, the loop
       is off and held, and the circuit is the specified one
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -40 to 85 C

Trim codes
----------

Each gain bit at 0 switches one feedback leg on, so code 0 gives the lowest feedback resistance and the
feedback conductance falls linearly with the code, 11.0 uS a step. The trim targets 1536 Ohm (63.73
dBOhm), which centres the drift over supply and temperature in the 63.0 to 64.0 dBOhm window. A
nominal die trims to code 7 at tt, and every corner, crossing and sample of the CI run to codes 2 to
13.
The row for peaking at every gain code ran at ff_wcs_cold only. At ff_cold, in a run outside CI
(nominal devices, offset code 8 as the trim leaves it), gain codes 1 and 3 peak above 1.5 dB and codes
0 and 2 come within 0.02 dB of it. The trim picks code 12 in all 20 samples at ff_cold in the CI run,
but a gain code set by hand at 1 or 3 misses the peaking limit there.

.. list-table::
   :header-rows: 1

   * - Gain code
     - Legs on (bits at 0)
     - Array resistance at 10 MHz, tt
   * - 0
     - 3, 2, 1, 0
     - 1507 Ohm
   * - 2
     - 3, 2, 0
     - 1558 Ohm
   * - 7
     - 3
     - 1704 Ohm
   * - 13
     - 1
     - 1920 Ohm
   * - 15
     - none
     - 2005 Ohm

The array resistances are from ``signoff sim signoff/postdiode_tia.toml rf_array_admittance --corner tt``
(extracted array, 2026-12-23); the stage's finite loop gain makes Zt about 11% lower than the array's
resistance (1515 Ohm at code 7, tt, nominal devices, in the ``model`` bench of the CI run).

.. list-table::
   :header-rows: 1

   * - Offset bits
     - Meaning
   * - offset[3]
     - side: 0 sinks the DAC current from `in` (raises `out`), 1 from the replica's input (raises `outb`)
   * - offset[2:0]
     - magnitude, binary, 2.1 uA a step, about 3.2 mV a step at the output

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Row
     - Limit
     - Worst figure
     - Where
     - Run and source
   * - Transimpedance after trim
     - 63.0 to 64.0 dBOhm
     - 63.354 to 63.755 dBOhm
     - ss_cold sample 2, ff_hot sample 1
     - ``trim``, extracted macro
   * - Transimpedance, crossings
     - 63.0 to 64.0 dBOhm
     - 63.383 to 63.775 dBOhm
     - ss_bcs_cold sample 14, ff_wcs_cold sample 3
     - ``trim``, extracted macro
   * - Bandwidth with the bond
     - at least 1.5 GHz
     - 1.654 GHz
     - ss_hot sample 14
     - ``trim``, extracted macro
   * - Bandwidth, crossings
     - at least 1.5 GHz
     - 1.669 GHz
     - ss_bcs_hot sample 4
     - ``trim``, extracted macro
   * - Peaking with the bond
     - at most 1.5 dB
     - 1.29 dB
     - ff_cold sample 1
     - ``trim``, extracted macro
   * - Peaking, crossings and every gain code
     - at most 1.5 dB
     - 1.28 dB, 1.31 dB
     - ff_wcs_cold sample 2, ff_wcs_cold sample 1 (every gain code ran at ff_wcs_cold only; at ff_cold
       codes 1 and 3 fail the 1.5 dB)
     - ``trim``, ``peaking_codes``, extracted macro
   * - Input noise, 100 kHz to 1.5 GHz
     - at most 300 nA rms
     - 278.8 nA rms
     - ff_hot sample 14
     - ``trim``, extracted macro
   * - Offset after trim
     - at most 4 mV
     - 1.84 mV
     - ss_cold sample 9
     - ``trim``, extracted macro
   * - Offset untrimmed (reported)
     - none
     - 8.62 mV
     - tt sample 14, largest of 100 samples
     - ``trim``, extracted macro
   * - Trim converges
     - 1
     - 1 in all 180 samples
     - every corner and crossing
     - ``trim``, extracted macro
   * - Zt change from 1.2 to 1.08 V, one die
     - at most 0.3 dB
     - 0.22 dB
     - ss_hot sample 10
     - ``trim``, extracted macro
   * - Tester load on the trim reading
     - at most 0.3 mV
     - 0.11 mV
     - ss_cold sample 6
     - ``trim``, extracted macro
   * - Zt at 100 kHz over Zt at 100 MHz
     - at most 1.015
     - 1.0101
     - ff_hot sample 16
     - ``trim``, extracted macro
   * - Power at tt, CML pair excluded
     - at most 7 mW
     - 2.05 mW
     - tt
     - ``power``, extracted macro
   * - Eye opening, 2.5 Gb/s PRBS7
     - at least 70%
     - 99.2% at tt
     - tt
     - ``function``, extracted macro
   * - Bit errors
     - 0
     - 0
     - every corner and crossing
     - ``function``, extracted macro
   * - Phase margin, signal and replica loops
     - at least 45 deg
     - 55.22 deg, 55.99 deg
     - ff_cold, ff_cold
     - ``stability``, extracted macro
   * - Start-up after a 1 us supply ramp, both outputs within 2 mV of the operating point
     - at most 1000 ns
     - 390 ns
     - ss_cold
     - ``startup``, extracted macro
   * - Both outputs against the operating point 3 us after the ramp
     - at most 0.1 mV
     - 0.0033 mV
     - ss_bcs_cold
     - ``startup``, extracted macro
   * - M1's drain over its saturation voltage, 1.0 to 1.32 V
     - at least 30 mV
     - 45.9 mV
     - ff_cold sample 19
     - ``headroom``, extracted macro
   * - Power-down supply current, en low
     - at most 5 uA
     - 0.75 uA
     - ff_hot
     - ``enable``, extracted macro
   * - Wake-up from en rising after 2 us of power-down, both outputs within 2 mV
     - at most 1000 ns
     - 881 ns
     - ss_hot
     - ``enable``, extracted macro
   * - Wake-up from en rising after a long power-down
     - at most 1000 ns
     - 998 ns
     - ss_hot
     - ``enable``, extracted macro
   * - Model bandwidth against the transistors
     - within 10%
     - 1.8%
     - ff_bcs_hot_low
     - ``model``, model against extracted macro
   * - Model peaking with the bond
     - at most 1.5 dB
     - 1.31 dB
     - ff_cold
     - ``model``, model
   * - Abidi sizing penalty
     - at most 0.5 dB
     - 1.88 dB, unmet, out of reach
     - tt
     - ``sweep``, scaled schematic of the stage with its extracted wiring, in the extracted macro
   * - Decoder bench: failures, unknown outputs
     - 0, 0
     - 0, 0 (263169 cases)
     - RTL and mapped gates
     - ``logic``, Icarus
   * - Decoder slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.334 ns, 0.1374 ns (hold)
     - routed decoder
     - ``flow``, stock OpenROAD flow
   * - Decoder routing and antenna violations
     - 0
     - 0
     - routed decoder
     - ``flow``, stock OpenROAD flow

The decoder's logic bench runs every code with loop_en both ways, and loop_en at 0, 1, x and z with en
low.

The stretch rows are missed: bandwidth 2 GHz (1.654 GHz at ss_hot sample 14) and noise 200 nA (214.9 to
278.8 nA). The bandwidth fell from 1.78 GHz in the run of c548a60: the damping capacitor grew from 7.0
to 13.1 fF once vbp was held over the band, and the offset loop's source puts about 15 fF on `in` while
off (about 3.5% at ss_hot). The Abidi row's three attempts were recorded before the vbp filter change;
the sweep in the CI run reads 1.88 dB at tt with its minimum at the end of the sweep, so the record
shows no bound (doc/abidi_sweep.rst). The row stays printed as unmet and out of reach in
``signoff/pending``, with its three records (doc/failures/abidi_sizing_attempt_1.rst to _3.rst).

.. image:: datasheet_transimpedance.png
   :alt: transimpedance against frequency at the five corners

Transimpedance at the trimmed code, nominal devices, at the five corners (``model`` bench of the CI
run: the extracted macro solid, the model dashed).

Noise
-----

.. image:: datasheet_input_noise.png
   :alt: input-referred noise density at the five corners

The output noise density between `out` and `outb` over the magnitude of Zt(f) (``model`` bench of the
CI run). Below 10 MHz the density rises with flicker noise and the noise that the replica's low-pass
passes under its corner near 1 MHz; above 1 GHz it rises as the amplifier's voltage noise works into the
input capacitance. The model's noise is white, so it has no low-frequency rise; integrated to 1.5 GHz
it reads 241.4 nA against the transistors' 249.1 nA at tt.

The contributions by block come from ``make noise-table`` (doc/noise_contributions.rst, 2026-12-23, the
run of b8a67f2, before the last four blocks were drawn): the whole circuit at tt, 1.2 V, nominal
devices, the drawn cells as their schematics with their extracted wiring so that each device keeps its
name, integrated from 100 kHz to 1.5 GHz and referred to the input by the midband transimpedance. The
groups add in power. Their total at 27 C, 234.8 nA, stands below the 249.1 nA of the extracted macro at
tt in the CI run's ``model`` bench.

.. list-table::
   :header-rows: 1

   * - Source
     - 27 C (nA rms)
     - 85 C (nA rms)
   * - PMOS load (M3)
     - 142.6
     - 159.3
   * - feedback array, main path
     - 126.2
     - 137.3
   * - input device (M1)
     - 107.9
     - 122.1
   * - feedback array, trim legs
     - 43.9
     - 47.5
   * - feedback array, trim switches
     - 43.7
     - 47.9
   * - bias mirror
     - 42.6
     - 46.1
   * - replica output low-pass
     - 29.4
     - 31.9
   * - replica stage
     - 17.2
     - 19.4
   * - cascode (M2)
     - 13.9
     - 16.2
   * - others (replica resistor, decoder, bond, CML pair, DAC)
     - 14.0
     - 15.3
   * - total
     - 234.8
     - 260.2

Sensitivity
-----------

The sensitivity is estimated as Q times the input noise over the responsivity, with Q = 6 and 0.9 A/W
at 1.55 um. With no light in the zeros, Q times the input noise is the average photocurrent at that
sensitivity. The input noise is the worst sample of the trim bench in the CI run of b8a67f2, at tt and at
the worst corner. In the CI run the worst samples read 253.1 nA at tt (sample 14) and 278.8 nA at ff_hot
(sample 14), which puts the estimate at -27.7 and -27.3 dBm, 0.1 dB less sensitive.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input noise
     - Q i_n (average photocurrent)
     - Q i_n / R
     - Sensitivity
   * - tt sample 14 (worst at tt)
     - 246.9 nA rms
     - 1.48 uA
     - 1.65 uW
     - -27.8 dBm
   * - ff_hot sample 6 (worst)
     - 271.5 nA rms
     - 1.63 uA
     - 1.81 uW
     - -27.4 dBm

The figure holds only where the decision circuit limits the noise to about the 1.5 GHz of the
integration. ``make sensitivity`` (doc/sensitivity.rst, 2026-12-23, with the model parameters of that
date, A0 14.2 at tt against 19.72 in the CI run) runs 8128 bits of PRBS7 through the model with its own
noise added as a seeded waveform: with the noise band-limited to 1.5 GHz, Q = 6 needs -28.07 dBm at tt
and -27.67 dBm at ff_hot, within 0.1 dB of the estimate from the same model noise. With the model's
noise up to 20 GHz the same Q needs about 2.7 dB more light.

.. image:: datasheet_eye.png
   :alt: eye at the CML pair at ss_bcs_hot

The eye at the CML pair at the corner with the smallest opening, ss_bcs_hot, 20 uA PRBS7 at 2.5 Gb/s,
after trim (``function`` bench of the CI run, extracted macro).

Test floor
----------

The tester applies 5 uA and 25 uA of DC photocurrent through `in` and reads `out` minus `outb`, at 27 C
and 1.2 V. Because `outb` sits behind the 59 kOhm low-pass resistor, its input must present at least
1 GOhm and at most 1 nA of leakage on each output pin. A 10 MOhm input with 50 nA of leakage reads
`outb` several millivolts low and left 6.0 mV of offset on a die in a run outside CI at tt. Trim pins
are driven to vss or vdd, through 1 kOhm with 50 ps edges in the benches. The procedure
reports convergence when each chosen code reads closer to its target than both neighbours and within
half of the larger adjacent step, and stops with an error on any missing, stale or non-finite reading.
Before its first reading the tester waits at least the start-up time, 390 ns, after the end of the
supply ramp, and at least the wake-up time, 998 ns after a long power-down (881 ns after 2 us of it),
after `en` rises (section Power-down and wake-up). tia/trim.py raises `en` and reads at once, so the
tester's enable call holds for that wait.

The tester trims the DC transimpedance: the procedure takes Zt from the change in `out` minus `outb`
between its two DC photocurrents and trims it toward 1536 Ohm. The signal sees the midband
transimpedance, which the rows read at 100 MHz, where Zt is flat. The trim bench prints their ratio,
Zt at 100 kHz over Zt at 100 MHz, as ``zt_dc_over_band``.

.. list-table::
   :header-rows: 1

   * - Zt, tt, nominal devices, code 7
     - Ohm
   * - DC, as the trim reads it (5 uA and 25 uA)
     - 1523
   * - 100 kHz
     - 1527.4
   * - 100 MHz (midband)
     - 1515.0
   * - ratio, 100 kHz over 100 MHz
     - 1.0081 (0.07 dB)

From ``signoff sim signoff/postdiode_tia.toml trim --corner tt --samples 0`` at commit 9ef403c
(2026-12-23, tia_stages and rf_array extracted), after the vbp filter change. Before it the DC value
stood about 2.4% above the band (design review E1). In the CI run the ratio reads 1.007 to 1.0101 over
the samples of the locked corners, the worst at ff_hot sample 16 (results above).

Power-down and wake-up
----------------------

With `en` low the decoder opens every leg and DAC switch, the bias mirror pulls every bias to its off
rail, the offset loop's sense network is switched off `outb`, and the macro draws leakage only: at most
0.75 uA from vdd at ff_hot and 19 nA at tt, read from the operating point with `en` low. The ibias pin
is pulled to vss while `en` is low, so the lane's bias source must be switched off with `en` or its
current flows to ground through the pin.

Start-up and wake-up are judged against the DC operating point of the same circuit with `en` high, with
`loop_en` low, 50 uA into ibias, the trim pins at code 0 through 1 kOhm, the CML pair on `out` and
`outb`, and nominal devices at every corner and crossing (``startup`` and ``enable`` benches of the CI
run):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Event
     - `out` within 2 mV
     - `outb` within 2 mV
     - Worst corner
   * - End of a 1 us supply ramp with `en` high
     - at once
     - 72 to 390 ns
     - ss_cold
   * - `en` rising 2 us after the end of the ramp
     - 180 to 249 ns
     - 660 to 881 ns
     - ss_hot
   * - `en` rising after a long power-down (the run starts at the operating point with `en` low)
     - 180 to 250 ns
     - 467 to 998 ns
     - ss_hot

In power-down `out` and `outb` float up to about 0.36 V above their operating points. Once the bias is
up, about 250 ns after `en`, `outb` falls behind its low-pass with a time constant near 150 ns, so the
wake-up after a long power-down meets its 1000 ns at ss_hot with 2 ns to spare; that margin stands open
in ``signoff/pending``. At the end of the startup record both outputs sit within 3.3 uV of their
operating points.

Offset loop mode
----------------

With `loop_en` and `en` high the offset loop feeds `in` with the average photocurrent, so that the stage
keeps its dark operating point and `out - outb` is zero-mean at the CML pair. A two-stage amplifier
integrates `outb - out` onto node `s` through 2.25 MOhm (rhigh, from `out` through a switch) and 3 pF
(MIM); the same network from `outb` to its other input cancels the integrator's zero. A PMOS follower
driven by the amplifier sits inside the integrator's own loop and forces `s` across 3.3 kOhm of rsil and
rppd to vdd; an NMOS sink takes the follower's standing 16.8 uA off, and a 1:1 NMOS mirror feeds the
diode of a 1:8 PMOS source into `in`, behind a two-stage gate filter. The source puts about 15 fF on
`in` while off. A standing 4 uA into `inr` makes the loop bipolar around zero in the dark. While `lon` is
low, and for about 2.3 us after it rises and the bias is up (an RC timer), the loop is held: the
integrator's summing node follows the sense node, the follower is a diode at its standing current and
the source's filter sits at vdd. With `lon` low the sense network is also switched off `outb` and its
head tied to vss, so nothing of the loop loads `outb`; during the hold that follows, the sense node is
precharged from the replica's output, and the release then runs in three steps 250 ns apart. The loop
draws about 0.04 mW at tt. With `loop_en` low it is off and held and every row above holds in that
state; the model covers only that state. The loop runs as its extraction, like every analog block.

=============================================  =============  =================  ===========
Row (loop on)                                  Limit          Worst              Where
=============================================  =============  =================  ===========
DC range, Zt within 1 dB and mean within 3 mV  >= 250 uA      250 uA             ss_hot s1, s19
Bandwidth, dark and 2 uA                       >= 1.5 GHz     1.655 GHz          ss_hot s19
Input noise, dark and 2 uA                     <= 300 nA rms  291.2 nA rms       ff_hot s14
Low-frequency corner, 2 uA and 250 uA          <= 250 kHz     124 kHz            ff_cold s15
Phase margin at `in`, 0 and 250 uA             >= 60 deg      64.6 deg           ff_cold s15
Phase margin inside the block, 0 and 500 uA    >= 60 deg      69.9 deg           ff_hot s12
Ripple after a 1 uA kick, 0 to 500 uA          <= 1 mV        0.14 mV            ff_hot
Residual offset                                <= 3 mV        2.18 mV            ss_hot s9
Null at 100 uA DC, untrimmed, after 38 us      <= 3 mV        0.25 mV            ff_hot
Settling, 0 to 100 uA and back, within 3 mV    <= 20 us       14.7 us            ss_hot s1
Settling, 400 to 500 uA and back, 5 ns steps   <= 20 us       14.9 us            ss_cold
Wake-up, en and 1 us supply ramp, within 3 mV  <= 20 us       12.2 us            ff_hot s19
Source's peak during wake-up                   <= 50 uA       40.7 uA            ff_hot s6
Loop power, dark                               <= 0.2 mW      0.038 mW           tt
Overload errors, PRBS7 250 uA avg, 10 dB ext.  0              0                  all
Overload eye at the CML pair                   >= 50%         88.8%              ff_hot
=============================================  =============  =================  ===========

From the CI run ("s" for sample): the loop bench ran 20 fixed-seed samples at each locked corner, the
loop_stability, overload, power and null benches nominal devices. Stability is judged at both ends of
the range: kicked transients at 5 ns a step from the operating point at 0, 100, 250 and 500 uA, a step
from 400 to 500 uA and back, and Tian's probe at the follower's gate (the loop inside the block) as well
as at `in` (the offset loop). At overload the stage compresses at the slow corners and the time average
of `out - outb` sits 9 to 28 mV below zero, since the mean of a compressed waveform is not its value
at the mean current; the eye is judged at the output's mean.

Input noise with the loop on, 100 kHz to 1.5 GHz over the midband Zt at that current (nA rms; loop
bench of the same run; ``python3 scripts/loop_noise_table.py`` prints the table from a run's folders):

=======================  ====  ====  =====  ======  ======  ======
Run                      dark  2 uA  20 uA  100 uA  250 uA  500 uA
=======================  ====  ====  =====  ======  ======  ======
tt                       261   267   304    366     449     548
ss_cold                  233   237   260    321     397     484
ss_hot, sample 1         278   282   310    373     451     542
ff_cold, sample 1        240   257   296    353     436     540
ff_hot, sample 1         276   279   314    404     493     603
photodiode's shot noise  0     31    98     219     347     490
=======================  ====  ====  =====  ======  ======  ======

The source adds about one shot noise of its own current: its output device runs near weak inversion.
Taken over the loop-on dark figure, the noise the loop adds at 100 to 500 uA is 0.9 to 1.4 times the
photodiode's own shot noise over the band (tt 0.98 at 500 uA, 1.17 at 100 uA; ff_hot sample 1 1.09 and
1.35), and 1.2 to 1.8 times at 20 uA, where the standing 4 uA still counts; so at high average power
the loop costs up to about 3 dB of signal-to-noise ratio against the photodiode's shot-noise limit. In
the dark it adds, in power, 54 to 73 nA at ff_hot, 60 to 88 nA at tt and 103 to 153 nA at ff_cold (each
sample's loop-on dark figure against its loop-off figure in the trim bench). Design review N6 puts most
of it on the source's noise at its standing current.

Open faults of the loop, found by a review of this design and not covered by a row yet (design review
N1 to N5, ``signoff/pending``; figures from the review's own runs, nominal devices, before the last
four blocks were drawn): the source locks off when the light steps well past the range (1.2 mA at tt,
1.5 mA at ss_hot); supply ripple reaches `in` through the follower's resistor to vdd, 1.3 to 4.3 uA/mV
referred to the input at 100 to 300 kHz against 0.006 to 0.02 uA/mV with the loop off; a 100 us supply
ramp releases the loop at 0.45 to 0.65 V of supply; the integrator winds up in overload (26.8 us from
1 mA to dark at ss_hot); a short supply cycle shortens the hold to 0.56 us at ss_cold.

.. image:: datasheet_loop_range.png

Midband Zt and the mean of `out - outb` against average photocurrent, loop off (dashed) and on (solid),
at tt and ss_cold, nominal devices (``loop`` bench of the CI run). With the loop off, the mean rises by
Iph times Zt and Zt falls as `out` nears its ceiling; with it on, both stay at their dark values to
500 uA.

Behavioural model
-----------------

model/postdiode_tia.va (OpenVAF, ``make model``) is a small-signal model for system runs: the
photodiode and stray capacitance with the bond, the input capacitance, a transconductance stage with
gain A0 and one pole set by its output resistance and the output-node capacitance, the feedback branch
Rf in parallel with Cf, and white input-referred noise as a current density at `in` and a voltage density
at the stage's input. Its ports are ``in ret out outb vss``: the photocurrent source goes from `in` to
`ret`, as in the benches, and `outb` is held at the dark level. The ``model`` bench takes every
parameter from block simulations at the corner, never from the closed-loop response: A0, Ro and the
voltage noise from tia_stages with the loop opened and loaded by its bias, replica, CML pair and wiring;
Rf and Cf from rf_array's two-port admittance at the trimmed code; Cin and Cout from the admittance of
the whole `in` and `out` nodes; the current noise from the short-circuit noise of the `in` node. All are
read at 1.5 GHz, near the closed-loop bandwidth, because the array's small legs fade and the load's
output conductance rises above 10 MHz (doc/failures/model_output_conductance.rst). Cout already holds the
CML pair's input, so a system run must not add it again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - A0
     - Ro (Ohm)
     - Cout (fF)
     - Cin (fF)
     - Rf (Ohm)
     - Cf (fF)
     - in (pA/rtHz)
     - en (nV/rtHz)
     - BW model / transistors (GHz)
   * - tt
     - 7
     - 19.72
     - 2362
     - 135.2
     - 121.6
     - 1728
     - 13.14
     - 3.184
     - 2.107
     - 1.888 / 1.887
   * - ss_cold
     - 2
     - 15.11
     - 1852
     - 136.7
     - 128.8
     - 1709
     - 14.27
     - 2.845
     - 1.883
     - 1.771 / 1.792
   * - ss_hot
     - 2
     - 14.91
     - 2044
     - 137
     - 127.9
     - 1745
     - 14.17
     - 3.495
     - 2.459
     - 1.653 / 1.674
   * - ff_cold
     - 12
     - 22.17
     - 2344
     - 131.5
     - 126.7
     - 1685
     - 12.38
     - 2.785
     - 1.776
     - 2.083 / 2.064
   * - ff_hot
     - 12
     - 20.35
     - 2453
     - 133.2
     - 125.1
     - 1714
     - 12.35
     - 3.426
     - 2.334
     - 1.91 / 1.889

Parameters and bandwidths at the trimmed code, nominal devices (``model`` bench of the CI run, as its
log prints them). Against the transistors at codes 0, the trimmed code and 15, the model's bandwidth
lies within -1.7 and +1.8% of the transistors' at every corner and crossing, and its integrated noise,
at the trimmed code, within -5.1 and -1.1%.

Layout
------

.. image:: floor_plan.png
   :alt: the six drawn blocks in the macro's outline

The six analog blocks as drawn (``make layout``), placed by layout/floor_plan.py in an outline of
169.7 um x 263.8 um (44780 um2): the offset loop on the left with its signal pins on its right edge,
the core's column against them (from the bottom replica_rf, offset_dac, tia_stages, rf_array) and the
bias block above the loop; the decoder's kit cells, 140 um2, take a strip of one cell row along the top.
`in`, `out` and `outb` leave on the right edge. Each block passes the kit's DRC deck and LVS in its own
configuration (signoff/CELL.toml; ``signoff run`` of each in the CI run):

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 14 38

   * - Block
     - Size
     - Area
     - Wiring
     - Own row: worst against its limit
   * - tia_stages
     - 24.2 um x 18.1 um
     - 439 um2
     - 63.0 fF
     - open-loop gain 17.5 at ss_cold (at least 13)
   * - rf_array
     - 31.8 um x 29.2 um
     - 927 um2
     - 50.3 fF
     - switch drift 0.07% at ss_cold (at most 0.5%)
   * - replica_rf
     - 38.0 um x 63.1 um
     - 2400 um2
     - 56.5 fF
     - low-pass corner 1.11 to 1.62 MHz (0.8 to 2.0 MHz)
   * - offset_dac
     - 37.6 um x 6.4 um
     - 242 um2
     - 21.2 fF
     - smallest step 0.69 of the mean step, ss_cold sample 13 (at least 0.5)
   * - bias_mirror
     - 92.4 um x 77.6 um
     - 7168 um2
     - 426.3 fF
     - load current 12.5% from 1 mA, ff_hot sample 17 (at most 15%)
   * - offset_loop
     - 119.9 um x 163.1 um
     - 19557 um2
     - 1523.7 fF
     - local loop's phase margin 68.4 deg at ff_hot (at least 60 deg)

The metal between blocks is in no extraction; circuit/postdiode_tia.spice carries it as estimated
loads from the floor plan (core_wiring): 10.3 fF on `in`, 6.2 fF on `out`, 19.7 fF on `outb`, 9.1 fF
on `inr`, 13.1 fF on `outr`, 19.2, 19.3 and 28.0 fF on vbp, vcas and vbn. Pictures of each block are
in doc/ (CELL_layout.png) and in the README.
