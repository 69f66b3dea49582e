Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who worked
concrete cases by hand (headroom, range, stability and start-up at the worst corner, and the trim's
sequences). A second review added case C1. Each finding below names the test or run that covers it in
this project. Where the run exists but the row is still unmet, the row stands in ``signoff/pending``.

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
     - The model's feedback branch is Rf in parallel with Cf, both from rf_array's two-port admittance.
     - Not covered yet: the model and its bench are not built (``model_bandwidth`` is pending).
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
     - Transmission gates whose PMOS half carries each leg; the legs are high-resistance parallel paths,
       so switch resistance stays out of the gain path.
     - ``trim`` bench at ss_cold (20 samples): ``transimpedance`` and ``trim_converges``. The rf_array bench
       at codes 0, 8 and 15 is not built yet.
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
     - rppd and cap_cmim low-pass (8 MHz) on vbp and vbn.
     - ``trim`` bench, row ``input_noise``. The datasheet's noise contribution table is not written yet.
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
