Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who worked
concrete cases by hand (headroom, range, stability and start-up at the worst corner, and the trim's
sequences). A second review added case C1, and the first full run, the crossings and a review of the
revised plan added D1 to D16. A review of the revised design added V1, a review of the offset loop's
plan L1 to L5, a review of the drawn core, the model and the datasheet E1 to E4 (E1 to E3 below),
a review of the offset loop as landed O1 to O7, a review of the redesigned loop N1 to N7, and a
review of the drawn macro M1 to M6.
Each finding below names the test or run that covers it in this project. Where the run exists but the
row is still unmet, the row stands in ``signoff/pending``; where the row is not built yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A model without the capacitance across Rf gives 16 to 28% more bandwidth than the circuit.
     - high
     - The model's feedback branch is Rf in parallel with Cf, both from rf_array's two-port admittance
       at the trimmed code, read at 1.5 GHz; Cin from the admittance of the whole `in` node.
     - ``model`` bench at every corner and crossing, rows ``model_bandwidth`` and ``model_peaking``; the
       planted fault damping_cap_left_out (peaking rises 0.6 to 0.8 dB, the model follows).
   * - R2
     - At fixed Rf the noise minimum of the input-size sweep lies at the top of the sweep, so 50 fF sits
       more than 0.5 dB above it.
     - high
     - None found yet. The sweep bench reproduces the case (2.0 dB at tt, first attempt with the first-cut
       stage); the row stays unmet with its best figure while attempts are recorded.
     - ``sweep`` bench at tt, row ``abidi_sizing``.
   * - R3
     - NMOS trim switches are off at ss_cold, where the input sits near 0.72 V under 1.08 V.
     - high
     - PMOS switches at the input end of each leg (about 0.66 V source to gate); the legs are
       high-resistance parallel paths, so switch resistance stays out of the main path.
     - ``trim`` bench at ss_cold (20 samples): ``transimpedance`` and ``trim_converges``; row
       ``switch_drift`` of signoff/rf_array.toml (codes 0, 7 and 15 at ss, -40 C, 1.08 V against 27 C,
       1.2 V, on the extracted array).
   * - R4
     - The replica loop has no dominant pole without the photodiode.
     - high
     - 125 fF cap_cmim dummy at ``inr`` and a damping capacitor across the replica resistor.
     - ``stability`` bench, row ``stability_replica``, every corner.
   * - R5
     - Peaking budgeted at tt grows to 1.6 to 2.2 dB at ff_cold with the bond.
     - high
     - Peaking is judged by AC with the bond at every corner; Cf was sized at ff_cold.
     - ``trim`` bench, row ``peaking``, every corner.
   * - R6
     - Bias noise through the PMOS load adds 150 to 200 nA.
     - medium
     - Low-pass on each bias: vbn through 20 kOhm of rppd into 1 pF (8 MHz); vbp through 0.5 kOhm into
       11 pF, mostly a MOS capacitor (5 MHz with the diode's resistance, E1).
     - ``trim`` bench, row ``input_noise``; doc/noise_contributions.rst (``make noise-table``), whose
       table the datasheet carries in its section Noise.
   * - R7
     - Offset sigma and DAC step were understated; a DAC current moves ``out`` by I times Zt.
     - medium
     - LSB of 2.1 uA (about 3.1 mV); replica resistor equal to the signal array at code 7.
     - ``trim`` bench, 20 samples at every corner, rows ``offset_trimmed`` and ``offset_untrimmed``.
   * - R8
     - A replica low-pass low enough to exclude all replica noise cannot start up within 1 us.
     - medium
     - Corner at 1.35 MHz (59 kOhm, 2 pF), set by start-up.
     - ``startup`` bench, every corner; ``trim`` bench noise.
   * - R9
     - After a failed analysis the last plot stays current, so a one-session trim reads a stale value.
     - high
     - The session returns a plot only when the analysis just run made it and printed no error line.
     - ``tests/test_ngspice.py`` (a failed op, tran and noise after a good run must raise) and
       ``tests/test_trim.py`` (a failing reading ends the trim).
   * - R10
     - The gain step grows from 1.8% at code 0 to 2.5% at code 15, so half the nominal step rejects good dies.
     - medium
     - Converged means closer to the target than both neighbours and within half of the larger adjacent step.
     - ``tests/test_trim.py`` with a nonuniform code law; ``trim`` bench, row ``trim_converges``.
   * - C1
     - ``outb`` sits behind about 60 kOhm, so a 10 MOhm tester input or 50 nA of leakage reads it about 4 mV
       low, and the offset trim nulls that false difference.
     - high
     - The tester's input is specified (at least 1 GOhm, at most 1 nA of leakage per pin), and the simulated
       tester loads ``out`` and ``outb`` with that worst case during trim only.
     - Row ``tester_error`` of the project's configuration (the dark reading with and without the
       tester at the trimmed codes, at most 0.3 mV, every corner and sample). A run outside CI on the
       nominal circuit at tt held the case: trimmed through a 10 MOhm, 50 nA tester, the die ended at
       -6.0 mV once the tester was removed. ``tests/test_trim.py`` shows the same on a stand-in.

Margins, crossings and drawing
------------------------------

Findings of the first full run (D1 to D10) and of the review of the revised plan (D11 to D16).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1, D12
     - At 1.08 V the cascode bias branch starved, M1's drain fell below its saturation voltage and Zt fell
       0.3 to 0.4 dB from 1.2 V to 1.08 V on one die (63.001 dBOhm at ss_cold).
     - high
     - vcas from a cascode copy over a triode copy of M1, fed by a wide, long PMOS near weak inversion
       whose current follows a copy of the load; the wider load and the centred trim target take the rest.
       The drift left (0.23 dB at ss_hot) is the load's headroom, vdd minus Vgs1, which no vcas moves.
     - ``headroom`` bench (supply 1.0 to 1.32 V, row ``drain_margin``, 20 samples); row
       ``zt_supply_change`` on the trim bench at every corner and crossing.
   * - D2, D14
     - Peaking at ff devices with wcs passives, -40 C, 1.32 V: 1.25 to 1.62 dB.
     - high
     - At its cause: the faded legs (D13) and the load; the wider load lowers ff peaking by about 0.3 dB.
       Cf then chosen on the extracted core in one run judging ff peaking and ss bandwidth.
     - rows ``peaking_crossings`` and ``bandwidth_crossings``, 20 samples, in the same run.
   * - D3
     - Bandwidth at ss devices with bcs passives, 85 C, 1.08 V: 1.552 GHz.
     - high
     - The cascode bias and the shorter array; 1.75 GHz on the extracted core.
     - row ``bandwidth_crossings``.
   * - D4
     - The gain-trim range was off centre: wcs passives took the code to 0 or 1.
     - high
     - Binary legs on one rppd unit, steps 1.8 to 2.4%, unit length set so that tt trims to code 7 and
       every corner and sample to 2 to 13.
     - gain codes of the trim bench at every corner and crossing (doc/crossings.rst).
   * - D5
     - The crossings were no rows.
     - medium
     - The project's own corners and rows at the specification's limits.
     - ``*_crossings`` rows, every landing.
   * - D6
     - Zt 0.00 dB and peaking 0.16 dB from their limits before drawing.
     - high
     - Targets held on the extracted core: Zt 63.25 to 63.74 dBOhm, peaking at most 1.14 dB, bandwidth at
       least 1.75 GHz, at every corner, crossing and sample.
     - trim bench, every corner and crossing.
   * - D7
     - abidi_sizing had one attempt and no make target.
     - medium
     - Three attempts and the analysis recorded. Before the vbp filter change the row is out of reach
       under the sweep's conditions; after it (1.913 dB at tt) the record shows no such bound (E3).
     - ``make sweep``; doc/abidi_sweep.rst; the row stays in the pending list.
   * - D8
     - Tests named fixed tool and kit paths.
     - low
     - ngspice from PATH, the kit from PDK_ROOT, libngspice beside the ngspice on PATH.
     - the tests themselves (tests/tools.py).
   * - D9
     - The output is unipolar.
     - low
     - The README says so; the function bench decides at the mean.
     - README.
   * - D10
     - The decoder netlister tokenised and parsed Yosys's Verilog itself (576 lines).
     - low
     - It reads Yosys's JSON netlist, which names every cell's pins; a missing cell, pin or supply still
       fails. The new netlist holds the same 14 cells with the same connections as the old one.
     - tests/test_decoder_netlist.py (transistor-level truth table, failure cases); every whole-circuit
       bench; the ``logic`` bench's gate-level run of the same mapping.
   * - D11
     - Drawing the cells deletes the wire loads between them.
     - high
     - ``core_wiring`` in postdiode_tia.spice keeps loads on in, out, outb, inr, outr, vbp, vcas and
       vbn from the half perimeter of each net's ports in layout/floor_plan.py.
     - ``node_capacitance`` bench at tt, schematic against extracted (section Drawn macro).
   * - D13
     - The long legs faded at gigahertz, so peaking depended on the code.
     - medium
     - Tapped small legs of at most four units, PMOS switches, small compensating caps. The model reads
       Rf and Cf at 1.5 GHz, and is compared with the transistors at the trimmed code and at codes 0
       and 15.
     - ``rf_array_admittance`` bench; row ``peaking_every_code`` at ff_wcs_cold, 20 samples; ``model``
       bench.
   * - D15
     - The sweep could not scale an extracted stage.
     - medium
     - The sweep replaces the extracted tia_stages with its scaled schematic.
     - ``sweep`` bench with the layout key in place; tests/test_sweep.py on an extractor-style netlist.
   * - D16
     - The PMOS load is the largest noise source (131 of 229 nA).
     - medium
     - Not quieted. A quieter load (attempt 2 of the sweep) raised the supply drift at ss_cold from
       0.27 to 0.41 dB and ff_cold peaking to 1.52 dB, because its headroom is vdd minus Vgs1. The load
       was widened instead, for drift and peaking, and its share is 143 nA at tt.
     - doc/noise_contributions.rst (``make noise-table``, tt at 27 C and 85 C).

Review of the revised design
----------------------------

One reviewer with no part in the changes read the new cascode bias, the wider load, the new feedback
array, the raised trim target and the reduced wire loads, and worked cases in simulation: the feed's
headroom at 1.0 and 1.08 V, en toggled at ss_bcs_cold and ff_cold (no second operating point), the
code law at every process and passives corner (monotonic, steps 1.74 to 2.44%), switch drift with the
input at its real level (at most 0.35%), the offset-DAC step on both sides, the gain codes left at each
end (two, with none to give) and doubled wire loads on the extracted core (margins held). One fault was
shown.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V1
     - Benches that swap a drawn cell back to its schematic (the sweep, the noise table) lost the cell's
       wiring: at tt the schematic cells read 2.254 GHz and 229.0 nA against 2.030 GHz and 233.7 nA
       extracted.
     - low
     - The swap keeps the extracted cell's wiring capacitors (scaled with the stage in the sweep); the
       noise table now totals 234.8 nA at tt against the extracted trim bench's 233.7 nA.
     - tests/test_sweep.py (wiring kept and scaled, none added to a schematic, garbled values fail);
       ``make noise-table``, ``make sweep``.

Model, logic and enable
-----------------------

Found while building the model, the decoder's benches and the enable rows. These add no block and
change no circuit, so no review of the plan was run for them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - With the stage's output resistance read at 10 MHz the model peaked 1.52 dB against the
       transistors' 0.91 dB at tt, and its bandwidth was up to 6.1% high: the load's Cgd couples `out`
       onto the filtered vbp, so Re(Y22) rises by a quarter above 10 MHz.
     - medium
     - Re(Y22) read at 1.5 GHz with the other parameters (doc/failures/model_output_conductance.rst).
     - ``model`` bench, rows ``model_bandwidth`` and ``model_peaking``.
   * - F2
     - With the damping capacitor left out, the array shows about -0.8 fF from out to in at 1.5 GHz,
       and a model that takes only positive Cf stops with an error instead of following the circuit.
     - low
     - Cf may be negative in the model.
     - tests/test_model.py (negative Cf against the nodal equations); the fault damping_cap_left_out.
   * - F3
     - ngspice only warns when an OSDI model card names a parameter that the model lacks, and runs on
       with the default.
     - medium
     - The session treats that warning as a failure.
     - tests/test_model.py (a misspelled parameter fails to load).
   * - F4
     - The bench's 50 uA bias source keeps flowing into the ibias pin with en low, which pulls the pin
       to vss, so a supply-current reading with en low counts the bench's own current.
     - low
     - The power-down row counts the macro's supply current without the bench's bias current; the
       datasheet says that the lane's bias source must be switched off with en.
     - ``enable`` bench, row ``power_down``.
   * - F5
     - With ``loop_en`` low the held loop's sense network charged through `outb`: start-up took 15 to
       17 us at ss, hidden by decks judging against their record's end.
     - high
     - Switch at the sense string's head.
     - Rows ``startup_end_value``, ``wake_up_long_power_down``.

Offset loop
-----------

One reviewer with no part in the plan read the offset loop's section of the plan and the landed circuit,
and worked cases by hand; no circuit was simulated. The loop is a mode: ``loop_en``, gated by ``en`` in
the decoder (lon = en and loop_en), turns it on, and with it low the loop is held off and the circuit is
the specified one. circuit/offset_loop.spice holds the integrator in reset and the source off while lon
is low, releases them about 2.3 us after the bias is up through an RC timer, and precharges the sense
node from ``out`` while held.

The loop's rows are in signoff/postdiode_tia.toml, at tt, ss_cold, ss_hot, ff_cold and ff_hot, with 20
samples on the ``loop`` bench (which also runs the steps and wake-ups of benches/loop_steps.py, so that
each sample is trimmed once) and nominal devices on the overload, power and null benches.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Row
     - Figure and limit
     - Bench
     - Now
   * - ``loop_dc_range``
     - ``loop.dc_range_ua`` at least 250 uA: small-signal Zt within 1 dB of dark and the mean of
       out - outb within 3 mV up to that average current
     - ``loop`` (benches/loop_bench.py)
     - row in place
   * - ``loop_bandwidth``
     - ``loop.bw_loop_ghz`` at least 1.5 GHz, loop on, dark and 2 uA
     - ``loop``
     - row in place
   * - ``loop_noise``
     - ``loop.noise_loop_na`` at most 300 nA, loop on, dark and 2 uA
     - ``loop``
     - row in place
   * - ``loop_low_corner``
     - ``loop.low_corner_khz`` at most 250 kHz, the larger of the corners at 2 uA and at 250 uA
     - ``loop``
     - row in place
   * - ``loop_phase_margin``
     - ``loop.pm_loop_deg`` at least 60 deg at 0 and 250 uA, by Tian's probe between the source and
       ``in``
     - ``loop``
     - row in place
   * - ``loop_offset``
     - ``loop.offset_loop_mv`` at most 3 mV, from the operating point of each sample
     - ``loop``
     - row in place
   * - ``loop_settling``
     - ``loop.settle_us`` at most 20 us, 0 to 100 uA and back, each sample against its own
       final value
     - ``loop`` (benches/loop_steps.py)
     - row in place
   * - ``loop_wake_up``
     - ``loop.wake_up_loop_us`` at most 20 us, from ``en`` rising with ``loop_en`` high and
       from a 1 us supply ramp with both tied high, 100 ns maximum step
     - ``loop``
     - row in place
   * - ``loop_source_peak``
     - ``loop.wake_source_peak_ua``, the source's largest current during wake-up, against
       its full scale of about 500 uA, at most 50 uA
     - ``loop``
     - row in place
   * - ``loop_power``
     - power of the loop at most 0.2 mW at tt
     - benches/loop_power.sp
     - row in place
   * - ``overload_errors``, ``overload_eye``
     - PRBS7 at 2.5 Gb/s, 250 uA average, 10 dB extinction, from the operating point at the pattern's
       mean with one pattern of pre-roll; the plan's budget is no errors and an eye of at least 50%
     - benches/overload_bench.py
     - rows in place
   * - ``loop_null``
     - the row that the planted fault tests/faults/loop_sense_swapped.patch is aimed at
     - benches/loop_null.sp
     - row and fault in place
   * - ``loop_local_phase_margin``
     - ``loop.pm_local_deg`` at least 60 deg at 0 and 500 uA, by Tian's probe at the gate of the
       follower XMV, inside the block
     - ``loop``
     - row in place
   * - ``loop_ripple``
     - ``loop_stability.ripple_mv`` at most 1 mV: out - outb over the last 2 us of 10 us after a
       1 uA kick from the operating point at 0, 100, 250 and 500 uA, 5 ns maximum step
     - benches/loop_stability.py, nominal devices
     - row in place; the planted fault tests/faults/nulling_resistor_too_long.patch is aimed at it
   * - ``loop_settling_top``
     - ``loop_stability.settle_top_us`` at most 20 us, 400 to 500 uA and back, 5 ns maximum step
     - benches/loop_stability.py, nominal devices
     - row in place

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - ``outb`` lags ``out`` by the replica low-pass (about 118 ns) after ``en`` rises, so an integrator
       that starts at once sees about 86 mV us of false light: at a 250 kHz corner the source jumps to
       about 88 uA and ``out`` falls 135 mV. A lag of the other sign winds the integrator into its rail,
       and a supply ramp with ``en`` and ``loop_en`` tied high never asserts a hold.
     - high
     - The hold: while lon is low, and about 2.3 us after the bias is up (an RC timer whose sink runs
       from vbn, so a supply ramp passes through the same hold), the integrator's node x follows the
       sense node, the follower is a diode at its standing current and the source's gate filter sits
       at vdd. The release runs in three steps 250 ns apart (reset, then amplifier and follower, then
       the source's filter), so the amplifier never runs open loop against the reset
       (doc/failures/loop_release_sequence.rst). The integrator's node ``s`` is the follower's source,
       held between vdd and 0.3 V below it, and the source's range ends where the follower's drain
       meets the mirror, so it cannot wind past either end.
     - ``loop`` bench: rows ``loop_wake_up`` and ``loop_source_peak`` (at most 50 uA, a tenth of full
       scale), and ``loop_offset``; the ``loop_null`` deck wakes the untrimmed loop at 100 uA.
       doc/failures/loop_wake_up_from_supply.rst.
   * - L2
     - Source degeneration does not fit at ss_cold: with ``in`` at 0.73 V the source has 0.35 V, so Rs is
       at most 600 Ohm at 250 uA, gm times Rs is about 0.05 at 2 uA, and the source's Gm spreads 13:1
       against the 8:1 that a 31 to 250 kHz corner allows.
     - high
     - Current-mode source: a PMOS mirror, 1 to 8, fed through a 1:1 NMOS mirror by a PMOS follower
       that the integrator's own loop drives and that 3.3 kOhm of rsil and rppd degenerates to vdd, so
       the corner follows resistors and a capacitor. The follower keeps a standing 16.8 uA, taken off
       before the mirror, so the local loop's gain stays within 0.6 to 0.9 over the range (O1 below).
       The output device carries 500 uA with 0.35 V across it at ss_cold and puts about 15 fF on
       ``in``. A 4 uA standing current into ``inr`` lets the loop correct an offset of either sign.
     - ``loop`` bench, rows ``loop_low_corner``, ``loop_bandwidth``, ``loop_dc_range``,
       ``loop_settling`` and ``loop_phase_margin``. doc/failures/loop_source_follower_headroom.rst,
       loop_phase_margin_in_the_dark.rst and loop_local_oscillation.rst.
   * - L3
     - A PRBS run that starts at the first bit, or a 40 us settling run at 1 ps steps, takes hours a
       corner and breaks CI's time.
     - high
     - Overload from the operating point at the PRBS7 mean with one pattern of pre-roll; settling and
       wake-up as DC steps with a 100 ns and a 50 ns maximum step in the loop bench's own session (one
       trim a sample); residual offset from the operating point.
     - The ``loop`` and ``overload`` benches. ``.ci/run`` in a fresh clone of b8a67f2, with every loop
       row in place, took 21 minutes on 8 cores (SIGNOFF OPEN, only the Abidi row open). With the
       loop's stability rows (``loop_stability`` bench, the local margin, the faults against the loop)
       the run of bc27967 took 33 minutes on 8 cores, over the 30-minute budget: open, in
       ``signoff/pending``.
   * - L4
     - At 250 uA average with 10 dB extinction (455 uA and 45 uA) the stage compresses: ``out`` would
       swing above its ceiling at ss_cold and leave the cascode about 0.12 V, and the loop removes only
       the mean.
     - medium
     - Overload judged as large-signal rows at the mean through the CML pair. A gain reduction engaged
       by the source's current comes in only if the eye closes there.
     - benches/overload_bench.py at the five corners, nominal devices: rows ``overload_errors`` and
       ``overload_eye``.
   * - L5
     - Settling judged from zero can be unreachable: a sample with 2.9 mV of residual offset must settle
       to 0.1 mV of zero, and one at exactly 3 mV never settles.
     - medium
     - Each sample's settling is judged against its own final value, the mean of its last microsecond,
       which must itself hold within a quarter of the 3 mV.
     - ``loop`` bench, ``settle_us``, row ``loop_settling`` with 20 samples at every corner;
       tests/test_settling.py.

Drawn core, model and datasheet
-------------------------------

The landed circuit was read and run as a review (extracted core, nominal devices, trimmed codes, at tt,
ss_cold and ff_cold). E4, the model's white noise, is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - A low-frequency doublet in Zt: ``out`` per ampere read 1527 Ohm at 1 MHz, 1506 at 10 MHz and
       1491 at 100 MHz at tt, so the tester trimmed a DC value 2.4% above the in-band one, and the 10 MHz
       midband lay on the slope and understated peaking by about 0.1 dB. Above the vbp low-pass corner
       the load's Cgd coupled ``out`` onto vbp, and the load acted partly as a diode.
     - medium
     - vbp held over the band by 11 pF to vdd, mostly a MOS capacitor, behind 0.5 kOhm
       (circuit/bias_mirror.spice); the damping capacitor set again, to 13.1 fF, for the damping the
       load's diode action had given (circuit/rf_array.spice); the midband read at 100 MHz (``F_MID`` in
       tia/measure.py).
     - ``trim`` bench: ``zt_100khz_ohm``, ``zt_1mhz_ohm``, ``zt_10mhz_ohm``, ``zt_100mhz_ohm``,
       ``zt_1ghz_ohm`` and ``zt_dc_over_band`` at every corner it runs, printed, no row. At tt
       (``signoff sim ... trim --corner tt --samples 0``, commit 9ef403c, nominal): 1527.4 Ohm at
       100 kHz, 1515.0 Ohm at 100 MHz, ratio 1.0081. tests/test_measure.py,
       ``test_midband_is_read_at_100_mhz``.
   * - E2
     - ``make`` on a machine with the EDA tools but a bare Python stopped at ``import gdstk``; the README
       listed the packages and installed none. With the list installed by pip, Debian's system Python
       then refused the install (externally managed environment).
     - medium
     - One pinned list, requirements.txt, psutil among it for the kit's PCell library. The Makefile's
       ``packages`` target makes build/venv with ``python3 -m venv`` and installs the list into it before
       the decoder, the layout, the tests and the sign-off, again for each change of the list; every
       recipe runs with build/venv/bin first on PATH, so the benches that signoff starts use it too.
       .ci/run installs python3-venv with apt and no Python packages.
     - A fresh clone with Debian's Python 3.13 first on PATH, an empty HOME and no other environment
       than the kit's and the flow's folders: ``make decoder model layout``, ``make test``, and the
       ``enable`` bench at tt with build/venv/bin first on PATH. Then ``.ci/run`` (``make check``) in a
       fresh clone of bc27967 with /usr/bin first on PATH and an empty HOME: the environment was made by
       Debian's Python 3.13, the tests passed and every analog row ran; the decoder's logic bench stopped
       on warnings of Debian's older Icarus Verilog, which that PATH also put first (the installed one
       is in /usr/local/bin). ``make`` (every bench at tt) in full is not recorded.
   * - E3
     - doc/abidi_sweep.rst called a current ratio a power ratio: 0.5 dB as 10 log10 of the noise-current
       ratio is 1.122 in current and 1.259 in noise power.
     - low
     - The argument rewritten from the sweep's measured table with both ratios; its conclusion kept
       for the run before the vbp filter change only, where the figures carry it.
     - doc/abidi_sweep.rst, section Where the minimum lies; ``sweep`` and ``noise_contributions`` benches
       at tt, commit 9ef403c.

Offset loop as landed
---------------------

The loop as first landed was run outside the project's benches (extracted core, nominal devices,
trimmed codes, kicked transients from the operating point at 5 ns steps, .noise against average
photocurrent). Its V-to-I was then redesigned (circuit/offset_loop.spice); the figures below are those
of the redesigned loop. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - O1
     - The loop left its operating point from about 100 uA: a 3.4 MHz oscillation of the local loop
       (amplifier, the mirror's input device XMP1, the V-to-I resistor, the integrator capacitor) grew
       into a limit cycle, ``out - outb`` 25 mV peak to peak at tt and 100 uA, up to -98 to +33 mV at
       250 to 500 uA. That loop's gain ran through XMP1, whose current spans the range, 100:1.
     - critical
     - The V-to-I is a PMOS follower in the integrator's own loop, degenerated by 3.3 kOhm to vdd and
       kept at a standing 16.8 uA that an NMOS sink takes off before a 1:1 NMOS mirror feeds the
       source's diode; the mirror is outside the local loop, whose gain now spans 0.6 to 0.9. A 21 kOhm
       resistor in series with the Miller capacitor moves its right-half-plane zero out of the local
       loop's crossover (14 deg at 500 uA without it). doc/failures/loop_local_oscillation.rst.
     - ``loop_stability`` bench: rows ``loop_ripple`` (at most 1 mV after a 1 uA kick at 0, 100, 250
       and 500 uA) and ``loop_settling_top`` (400 to 500 uA and back), 5 ns steps, the five locked
       corners; ``loop`` bench: row ``loop_local_phase_margin`` (Tian's probe at the follower's gate,
       0 and 500 uA, 20 samples at the five corners). The planted fault
       tests/faults/nulling_resistor_too_long.patch makes ``loop_ripple`` fail at every corner.
   * - O2
     - The benches could not see a megahertz mode: 50 to 100 ns steps damp it, .op and AC solve the
       unstable equilibrium, and the phase-margin row broke only the outer loop at ``in``.
     - critical
     - Stability judged by kicked transients with at most 5 ns a step (a twentieth of the period at
       10 MHz; the local loop crosses over at 1 to 4.5 MHz) and by a probe inside the block. The
       benches with 50 to 100 ns steps say in a comment why they cannot miss the mode. The ripple
       transients run nominal devices (one minute a corner); the samples' stability is judged by the
       local margin. Slips measured for the fault: the Miller capacitor at a quarter, or its resistor
       left out, leave the loop stable at every corner with 35 to 71 deg of local margin, so only the
       local-margin row would see them; the resistor ten times long makes the loop ring everywhere.
     - Rows of O1; tests/test_loop_bench.py (probe insertion, the ripple figure).
   * - O3
     - The source adds about one diode's shot noise at high average current (output device near weak
       inversion), so the input noise with the loop on rises with the average photocurrent.
     - medium
     - None for a row: the signal grows with the average current. The loop bench prints the input
       noise with the loop on at 0, 2, 20, 100, 250 and 500 uA beside the photodiode's shot noise over
       the same band, and the datasheet gives the table.
     - ``loop`` bench, ``noise_on_*_na`` and ``shot_*_na`` at every corner and sample; datasheet,
       section Offset loop mode.
   * - O4
     - The lock named the Abidi row's attempts as sentences, and signoff reads out_of_reach as the
       paths of three records, so the row failed as unreadable.
     - low
     - doc/failures/abidi_sizing_attempt_1.rst to _3.rst, each the circuit tried, its sweep and why it
       was not kept; the lock copied unchanged into signoff/.
     - ``signoff run signoff/postdiode_tia.toml``: the row reads as unmet and out of reach; it stays in
       ``signoff/pending``.
   * - O5
     - With Debian's system Python first on PATH and an empty HOME, .ci/run stopped at ``pip install``
       (externally managed environment).
     - medium
     - The pinned list goes into build/venv (E2 above); every recipe runs with build/venv/bin first on
       PATH.
     - As E2.
   * - O6
     - The deterministic jitter of the PRBS7 eye grew to 9.0 to 22.0 ps with the lost bandwidth.
     - low
     - Not done here: the jitter row comes with the datasheet's standard figures.
     - ``function`` bench at every corner, with those figures; no row yet.
   * - O7
     - The headroom deck's 1.0 V point converges only through ngspice's transient fallback at ss_cold
       in 8 of 20 samples.
     - low
     - Not seen now: in the CI runs of 7485cbb and bc27967 every operating point of the deck, seven
       supplies in each of the 100 runs, converged by dynamic gmin stepping, none through the transient
       fallback. The note beside the figure comes with the datasheet's standard figures if it returns.
     - The ``headroom`` deck's logs in those runs.

Review of the redesigned loop
-----------------------------

One reviewer with no part in the redesign read circuit/offset_loop.spice, its notes and benches, and
ran the whole circuit with the loop on outside the project's benches (extracted core, nominal devices,
trimmed codes, gear, 5 to 10 ns steps; no mismatch samples). Both loops held at both ends of the range
(local margin 72 to 92 deg, outer 70 to 87 deg at 0, 500 and 600 uA at ff_cold and ss_hot), ``loop_en``
falling at 500 uA turned the source off within 20 ns with no kick into ``in``, and the new ``outr``
port moved the replica loop's margin at ff_cold from 58.5 to 57.4 deg. N1 to N5 are open: each stands
in ``signoff/pending`` with no row yet. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - A step of light from dark to 1.2 mA at tt, or 1.5 and 2 mA at ss_hot, leaves the source off for
       good: ``in`` falls below ground, the offset DAC's steering switches couple ``in`` to ``inr`` and
       ``outb`` rises, and ``out - outb`` turns negative (-45 to -118 mV), which the loop reads as too
       much source current. It recovers once the light falls back into range (23.9 us from 2 mA to
       400 uA at ss_hot).
     - high for the mode
     - Open. A detector of the stage's overload that drives the source full on, and steering switches
       that stay off with ``in`` below ground.
     - None yet: steps to 1.5 and 2 mA and a slow ramp at every corner, source at its maximum and
       ``out - outb`` positive.
   * - N2
     - Supply ripple reaches ``in`` through the follower's resistor to vdd: about 8 / Rv, 2.4 uA per mV,
       between the outer loop's crossover and the gate filter. Referred to the input, 1.3 to 4.3 uA/mV at
       100 to 300 kHz with the loop on, against 0.006 to 0.02 with it off (tt, ss_cold, ff_cold).
     - high for the mode
     - Open. The V-to-I's current must not depend on vdd at a fixed ``s``, as the earlier design's
       common-source input device to vss did not.
     - None yet: the supply rejection of the datasheet's standard figures, with the loop on as well.
   * - N3
     - A 100 us supply ramp with the pins tied high releases the loop at 0.45 to 0.65 V of supply;
       the source then peaks at 191 uA at ss_cold and ``out - outb`` reaches -269 mV.
     - medium
     - Open. Release on a supply-good condition as well as on the bias.
     - None yet: wake-up with 10 and 100 us ramps under the source-peak row.
   * - N4
     - In overload the integrator's ``x`` winds past the sense node while ``s`` is clamped; from 1 mA to
       dark the loop takes 26.8 us to come within 3 mV at ss_hot, and 0 to 500 uA 23.5 us.
     - medium
     - Open. An anti-windup clamp on ``x`` while ``g`` is at a rail, and a faster integrator for large
       errors.
     - None yet: overload recovery and 0 to 500 uA steps at every corner.
   * - N5
     - After 2 us at 0 V of supply the hold lasts 0.56 us at ss_cold, under the plan's 1 us, because the
       timer node is pushed below ground and loses its charge; a dip from 1.32 V to 0.6 V for 2 us at
       ff_cold gives no hold (source at 512 uA, recovery in about 5 us), outside the specified supply.
     - low to medium
     - Open. Reset the timer from a supply-low detector, or clamp it to vdd.
     - None yet: supply cycles and dips under the source-peak row.
   * - N6
     - The standing 4 uA into ``inr`` makes the source carry about 4 uA in the dark: at ff_hot the loop
       adds 59.5 nA (dark) and 74.6 nA (2 uA) to the input noise, against the plan's 60 nA.
     - low
     - None: the ``loop_noise`` row holds with its samples (281.6 nA worst, ff_cold sample 13, in the CI
       run of bc27967; 291.4 nA, ff_hot sample 14, in the CI run of 3a36d70); a smaller standing current
       would narrow the range of negative offsets. In the run of 3a36d70 the loop's own share in the
       dark, the quadrature difference of each die with the loop on and off, is 58 to 73 nA at ff_hot
       and 107 to 153 nA at ff_cold, where the circuit's own noise is lowest, so the plan's 60 nA holds
       at ff_hot only.
     - ``loop`` bench, row ``loop_noise``.
   * - N7
     - Headroom at 500 uA, nominal devices: at ss_hot the follower keeps 0.190 V against a saturation
       voltage of 0.196 V and the amplifier's sink XL2 is in triode; at ss_cold the mirror's switch
       drops 97 mV. The range ends near 590 uA at ss_hot and 650 uA at ss_cold.
     - low
     - None: the local margin holds at 500 uA in every sample; the DC range, whose row asks 250 uA,
       reaches 500 uA in all but ss_hot samples 1 and 19, which stop at 250 uA (CI run of 2d30cf3).
     - ``loop`` bench, rows ``loop_local_phase_margin`` and ``loop_dc_range``; ``loop_stability`` at
       500 uA.

Drawn macro
-----------

replica_rf, offset_dac, bias_mirror and offset_loop were drawn after tia_stages and rf_array, and every
bench now runs the six blocks as their extraction, with the metal between blocks estimated from the
floor plan. What the extraction moved, worst of each row over its corners and samples, between the
signoff run of bc27967 (two blocks drawn, the rest schematics) and the ``signoff run`` of 3a36d70 in
``.ci/run`` (all six drawn):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Two blocks drawn
     - Six drawn
     - Where (six drawn)
   * - Bandwidth with the bond
     - 1.675 GHz
     - 1.654 GHz
     - ss_hot sample 14
   * - Bandwidth, crossings
     - 1.68 GHz
     - 1.670 GHz
     - ss_bcs_hot sample 4
   * - Peaking with the bond
     - 1.23 dB
     - 1.286 dB
     - ff_cold sample 1
   * - Peaking, crossings
     - 1.25 dB
     - 1.279 dB
     - ff_wcs_cold sample 2
   * - Peaking at every gain code
     - 1.26 dB
     - 1.312 dB
     - ff_wcs_cold sample 1
   * - Input noise
     - 272 nA
     - 278.7 nA
     - ff_hot sample 14
   * - Transimpedance after trim
     - 63.33 to 63.77 dBOhm
     - 63.35 to 63.76 dBOhm
     - ss_cold sample 2, ff_hot sample 20
   * - Offset after trim
     - 2.17 mV
     - 1.84 mV
     - ss_cold sample 9
   * - Phase margin, signal and replica loops
     - 55.7 and 56.6 deg
     - 55.2 and 56.1 deg
     - ff_cold
   * - M1's drain margin
     - 44.5 mV
     - 43.8 mV
     - ff_cold sample 16
   * - Offset loop: local phase margin
     - 70.0 deg
     - 70.0 deg
     - ff_hot sample 4
   * - Offset loop: phase margin at `in`
     - 67.6 deg
     - 64.4 deg
     - ff_cold sample 15
   * - Offset loop: low-frequency corner
     - 131 kHz
     - 126 kHz
     - ff_cold sample 15
   * - Offset loop: input noise, dark and 2 uA
     - 281.6 nA
     - 291.4 nA
     - ff_hot sample 14
   * - Offset loop: residual offset
     - 1.42 mV
     - 2.03 mV
     - ss_hot sample 19
   * - Offset loop: settling, 0 to 100 uA
     - 14.2 us
     - 14.8 us
     - ss_hot sample 7
   * - Offset loop: wake-up
     - 11.8 us
     - 12.4 us
     - ss_hot sample 17
   * - Offset loop: ripple after a kick
     - 0.14 mV
     - 0.14 mV
     - ff_hot

Most rows moved by a few percent. The loop's own margin at `in` fell by 3 deg and its noise rose to
within 3% of its limit at ff_hot sample 14, where the loop's noise adds to the circuit's 278.7 nA with
the loop off. The residual offset rose to 2.03 mV, under its 3 mV; the extracted blocks hold more
device instances than their schematics, so a seed likely draws another sample than before (the bias
block's own spread changed when only its finger counts did). The loop's block moved little:
its own row, the local margin on the block alone, reads 68.5 deg at ff_hot against 67.5 before its
layout was compacted.

Cf was not changed: with it the peaking at every gain code at the worst crossing reads 1.312 dB against
the row's 1.5 dB (the plan's target before drawing was 1.3 dB), and a larger Cf would take more of the
ss_hot bandwidth, 1.654 GHz against 1.5 GHz. The gain trim still lands on codes 2 to 13 in all 180
samples of the trim bench (2 or 3 at ss_cold, ss_hot and ff_wcs_cold, 12 or 13 at the fast and bcs
corners, 7 or 8 at tt), two codes to spare at each end. The ``node_capacitance`` bench at tt reads
378.8 fF on `in` and 167.2 fF on `out` with every block as its schematic and 402.1 fF and 183.5 fF with
every block extracted (2026-12-24, commit 3a36d70's netlists).

The first runs with the extracted blocks found three faults of the drawing, fixed before that run:
the offset loop's ports on spines down its edge put 12.5 fF on `out` and 8.3 fF on `in` (bandwidth at
tt 1.931 to 1.826 GHz, peaking 1.07 to 1.22 dB; doc/failures/offset_loop_signal_pins.rst); the loop's
vbn ran beside its ``drive`` (12 fF) and the bias block's ``ibias`` beside ``enb`` (12 fF), and the
loop bench's wake-ups stopped on "timestep too small" in 2 of 100 samples at ss_cold
(doc/failures/offset_loop_bias_coupling.rst, bias_mirror_enable_coupling.rst, loop_wake_step.rst); and
the kit's PCell library broke the faults' parallel builds with a shared temporary file
(doc/failures/pcell_temporary_file.rst).

A review of the drawn macro (one reviewer with no part in it; layouts and extractions read, a fresh
extraction of each block, each planted fault applied to a copy) found M1 to M6. No requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - M1
     - The README's and the datasheet's layout figures were those of the commit before the bias and
       loop layouts changed (bias_mirror 6397 um2 against 7168, worst load current 10.7% against
       12.5%, the outline, three wire loads).
     - medium
     - Figures taken again from the block configurations' runs in the CI run of 3a36d70.
     - ``signoff run`` of each block's configuration in ``.ci/run``.
   * - M2
     - The decoder's region in the floor plan was 1.8 um tall, under one row of the kit's cells
       (3.78 um), and the README gave the region's 279 um2 as the cells' area (140 um2).
     - low
     - layout/floor_plan.py rounds the region up to whole rows; README corrected.
     - ``make floor-plan``.
   * - M3
     - The floor plan's comment said that the turned offset_dac's `in` and `inr` face tia_stages; they
       sit at its left end, by the loop's edge.
     - low
     - Comment corrected; the loads came from the labels' real positions and do not change.
     - ``make floor-plan``.
   * - M4
     - The header of tests/faults/dummy_joined_to_input.patch said the faulty unit widens M1; its
       drains reach no d1 rail, so it adds two floating-drain gates on `in`.
     - low
     - Header corrected; LVS still refuses the patched layout.
     - signoff/tia_stages.toml, fault on ``lvs``.
   * - M5
     - layout/offset_dac.py still gave the unit as 2.1 uA; it is about 1.9 uA at tt.
     - low
     - Comment corrected.
     - ``steps`` bench of signoff/offset_dac.toml prints the mean step.
   * - M6
     - circuit/offset_loop.spice gave 60 fF on ``ri1`` and isolation above 20 MHz; the drawing gives
       40 fF, so above about 30 MHz.
     - low
     - Comment corrected.
     - ``signoff extract signoff/offset_loop.toml offset_loop``.

Not covered yet
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Finding
     - State
   * - E4
     - The model's noise is white; the circuit's input noise rises below about 10 MHz.
     - Not built: the model's flicker term and its row come with the model's noise and loop mode.
   * - A1, A2, A4, A5
     - The limiting amplifier's gain and bandwidth budget, its noise share, the specified pair's tail in
       triode, and the loops' steady state in the eye runs.
     - Not built: the limiting amplifier is not designed yet; no bench or row exists.
   * - A3
     - Compensating the offset loop's local loop for its largest gain breaks its dark end.
     - Covered by the redesign (O1): the V-to-I's loop gain no longer runs through a device whose
       current spans the range. ``loop`` bench, row ``loop_local_phase_margin`` at 0 and 500 uA with
       20 samples at the five corners (worst 70.0 deg, ff_hot sample 17, run of bc27967), and
       ``loop_noise`` at ff_hot (275.9 nA nominal; 281.6 nA worst, ff_cold sample 13).
