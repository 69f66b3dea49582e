Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who worked
concrete cases by hand (headroom, range, stability and start-up at the worst corner, and the trim's
sequences). A second review added case C1, and the first full run, the crossings and a review of the
revised plan added D1 to D16. Each finding below names the test or run that covers it in this project.
Where the run exists but the row is still unmet, the row stands in ``signoff/pending``.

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
     - rppd and cap_cmim low-pass (8 MHz) on vbp and vbn.
     - ``trim`` bench, row ``input_noise``; doc/noise_contributions.rst (``make noise-table``). The
       datasheet is not written yet.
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
     - Three attempts and the analysis recorded; the row is out of reach under the sweep's conditions.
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
     - ``core_wiring`` in postdiode_tia.spice keeps floor-plan loads on in, out, inr and outr.
     - ``node_capacitance`` bench at tt, schematic against extracted (README).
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
   * - E1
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
