# postdiode-tia

postdiode-tia is a trimmed shunt-feedback transimpedance amplifier for the receive lane of a
multi-gigabit optical link, a hard macro on IHP SG13G2 with sg13_lv devices only. It turns the
photodiode current into a pseudo-differential voltage of 63.5 dBOhm for the post-amplifier's CML input,
with at least 1.5 GHz of bandwidth, and every die is trimmed once in production for gain and offset.

```
                 +---------------------------------------------------------------+
  photodiode --->| in --+-- M1 + cascode + PMOS load --+------------------------ |---> out
  (bench model)  |      |                              |                         |
                 |      +----- rf_array (rppd, PMOS) --+                         |
                 |      ^                                                        |
                 |  offset_dac --> inr -- replica stage, half current -- outr    |
                 |                 |                                    |        |
                 |                 +--- replica_rf (Rf, 125 fF dummy) --+        |
                 |                                                      |        |
                 |                                59 kOhm / 2 pF low-pass +----- |---> outb
                 |  bias_mirror (ibias 50 uA, en) -> vbp, vcas, vbn              |
  gain[3:0] ---->|  trim_decoder (SystemVerilog, kit cells) -> legs, DAC, enable |
  offset[3:0] -->|                                                               |
  en ----------->|                                                               |
  loop_en ------>|                                                               |
                 +---------------------------------------------------------------+
```

The input stage is a common-source NMOS (M1) with an NMOS cascode and a PMOS load, and the rppd
feedback array closes the loop from the output to the gate, so the input and the output both sit at
one gate-source voltage in the dark. No follower sits in the loop, because two gate-source drops do not
fit under 1.08 V at ss and -40 C. M1's Cgs + Cgd is about 50 fF, a fifth of the 250 fF of photodiode and
stray (doc/abidi_sweep.rst). A replica at half width and half current, with a 125 fF dummy input and
the same feedback resistance, gives `outb` the same operating point; its low-pass keeps the replica's
wideband noise out of the signal band. The offset DAC sinks steps of about 1.9 uA at tt from either input.

In the dark `out` equals `outb`. Photocurrent drawn out of `in` raises `out` above that dark level by
Iph times Zt, so the CML pair sees a unipolar signal whose mean it must remove; the post-amplifier does
that, or the on-chip offset loop does it on the die when `loop_en` is high. The function bench therefore
decides each bit against the mean of the output waveform, not against zero.

## Results

The figures are from the `signoff run` of signoff/postdiode_tia.toml that `.ci/run` made in a fresh
clone of commit 2d30cf3 on 2026-12-25 (exit 0, 54 minutes on 8 cores, empty HOME). doc/datasheet.rst has
more detail. Every analog block runs as its extraction (capacitance) in every bench: the extracted
macro below. The decoder runs as the kit's cells, the CML pair as the bench's schematic, and
`core_wiring` holds the estimated metal between blocks (section Layout); signoff calls each row "met on
the schematic" because those two cells have no layout of their own. Each die is trimmed at 27 C and
1.2 V and then held at the corner. Rows with samples ran 20 fixed-seed mismatch samples at each corner
they name: the five locked corners, and for the crossing rows the four crossings (doc/crossings.rst).
Every specified row ran with `loop_en` low. Start-up and wake-up ran with nominal devices, the trim pins
at code 0 and the CML pair on both outputs; the datasheet's section Power-down and wake-up gives each
output's figures.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Transimpedance after trim | 63.0 to 64.0 dBOhm | 63.35 to 63.76 dBOhm | both ends in the samples; 63.76 at ff_hot sample 1 | extracted macro |
| Transimpedance, crossings | 63.0 to 64.0 dBOhm | 63.38 to 63.78 dBOhm | 63.78 at ff_wcs_cold sample 3 | extracted macro |
| Bandwidth with the bond | at least 1.5 GHz | 1.654 GHz | ss_hot sample 14 | extracted macro |
| Bandwidth, crossings | at least 1.5 GHz | 1.669 GHz | ss_bcs_hot sample 4 | extracted macro |
| Peaking with the bond | at most 1.5 dB | 1.29 dB | ff_cold sample 1 | extracted macro |
| Peaking, crossings | at most 1.5 dB | 1.28 dB | ff_wcs_cold sample 2 | extracted macro |
| Peaking at every gain code | at most 1.5 dB | 1.31 dB | ff_wcs_cold sample 1, the only corner run; at ff_cold, codes 1 and 3 fail the 1.5 dB | extracted macro |
| Input noise, 100 kHz to 1.5 GHz | at most 300 nA rms | 278.8 nA rms | ff_hot sample 14 | extracted macro |
| Offset after trim | at most 4 mV | 1.84 mV | ss_cold sample 9 | extracted macro |
| Offset untrimmed (reported) | none | 8.62 mV | largest of 100 samples | extracted macro |
| Trim converges | 1 | 1 in all 180 samples | every corner and crossing | extracted macro |
| Power at tt, CML load excluded, loop off | at most 7 mW | 2.05 mW | tt | extracted macro |
| Eye opening, 2.5 Gb/s PRBS7 | at least 70% | 99.2% | tt | extracted macro |
| Bit errors | 0 | 0 | every corner | extracted macro |
| Phase margin, signal loop | at least 45 deg | 55.2 deg | ff_cold | extracted macro |
| Phase margin, replica loop | at least 45 deg | 56.0 deg | ff_cold | extracted macro |
| Start-up, from the end of a 1 us supply ramp until both outputs stay within 2 mV of the DC operating point | at most 1000 ns | 390 ns | ss_cold | extracted macro |
| Both outputs against the DC operating point, 3 us after that ramp | at most 0.1 mV | 0.0033 mV | ss_bcs_cold | extracted macro |
| Tester load on the trim reading | at most 0.3 mV | 0.11 mV | ss_cold sample 6 | extracted macro |
| M1's drain over its saturation voltage, 1.0 to 1.32 V | at least 30 mV | 45.9 mV | ff_cold sample 19 | extracted macro |
| Zt change from 1.2 V to 1.08 V, one die | at most 0.3 dB | 0.22 dB | ss_hot sample 10 | extracted macro |
| Zt at 100 kHz over Zt at 100 MHz (flatness) | at most 1.015 | 1.0101 | ff_hot sample 16 | extracted macro |
| Abidi sizing penalty | at most 0.5 dB | 1.88 dB, unmet, out of reach (three records) | tt | scaled schematic of the stage, extracted wiring |
| Open-loop gain of tia_stages | at least 13 | 17.5 | ss_cold | extracted cell |
| rf_array switch drift, codes 0, 7, 15 | at most 0.5% | 0.07% | ss_cold | extracted cell |
| replica_rf low-pass corner | 0.8 to 2.0 MHz | 1.11 to 1.62 MHz | ss_cold, ff_hot | extracted cell |
| offset_dac smallest step over the mean step | at least 0.5 | 0.69 | ss_cold sample 13 | extracted cell |
| bias_mirror load current from vbp, against 1 mA | at most 15% | 12.5% | ff_hot sample 17 | extracted cell |
| offset_loop local phase margin, block alone | at least 60 deg | 68.4 deg | ff_hot | extracted cell |
| Model bandwidth against the transistors, codes 0, trimmed and 15 | within 10% | 1.8% | ff_bcs_hot_low | model against extracted macro |
| Model peaking with the bond (the model's own) | at most 1.5 dB | 1.31 dB | ff_cold | model |
| Power-down supply current, en low | at most 5 uA | 0.75 uA | ff_hot | extracted macro |
| Wake-up from en after 2 us of power-down, both outputs within 2 mV of the operating point | at most 1000 ns | 881 ns | ss_hot | extracted macro |
| Wake-up from en after a long power-down (from the en-low operating point) | at most 1000 ns | 998 ns, 2 ns of margin, open in `signoff/pending` | ss_hot | extracted macro |
| Decoder bench, failures and unknown outputs | 0 | 0 in 263169 cases | RTL and mapped gates | RTL and Yosys gates (Icarus) |
| Decoder slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.334 ns and 0.1374 ns | routed decoder | stock OpenROAD flow |
| Decoder routing and antenna violations | 0 | 0 | routed decoder | stock OpenROAD flow |

The design targets that the schematic had to hold before drawing (Zt 63.15 to 63.85 dBOhm, peaking at
most 1.3 dB, bandwidth at least 1.7 GHz) no longer all hold on the extracted macro: the bandwidth reads
1.654 GHz at ss_hot sample 14, 10% above its row, and the peaking at every gain code 1.31 dB at the
ff_wcs_cold crossing, the only corner that row runs at. At ff_cold, in a run outside CI (nominal
devices, offset code 8 as the trim leaves it), gain codes 1 and 3 peak above 1.5 dB and codes 0 and 2
come within 0.02 dB of it. The trim picks code 12 in all 20 samples there (CI run), but a gain code
set by hand at 1 or 3 misses the peaking limit at ff_cold. Drawing the last four blocks took the
bandwidth from 1.675 to 1.654 GHz and the peaking from 1.23 to 1.29 dB (doc/design_review.rst, section
Drawn macro, has each row before and after); Cf was kept, since more of it would take more of the
ss_hot bandwidth. The gain trim lands on codes 2 to 13 in all 180 samples, two to spare at each end. The stretch rows are missed: bandwidth 2 GHz (1.654 GHz
at ss_hot) and noise 200 nA (214.9 to 278.8 nA). The Abidi row reads 1.88 dB at tt and stands unmet and
out of reach: its three attempts are recorded in doc/failures/abidi_sizing_attempt_1.rst to _3.rst, made
before the vbp filter change, and the bound that made it out of reach holds for that circuit only
(doc/abidi_sweep.rst). It is the only unmet row in `signoff/pending`, which also lists the open faults of
the offset loop (below), the wake-up's 2 ns of margin after a long power-down at ss_hot, and CI's time;
`make check` prints that list.

## Offset loop mode

With `loop_en` high (and `en` high) the offset loop (circuit/offset_loop.spice) feeds `in` with the
average photocurrent, so the stage keeps its dark operating point and `out - outb` is zero-mean at the
CML pair. A two-stage amplifier integrates `outb - out` onto node `s` through 2.25 MOhm and 3 pF (the
same network on its other input cancels the integrator's zero). A PMOS follower in the amplifier's own
loop, degenerated by 3.3 kOhm of rsil and rppd to vdd, turns `s` into a current; an NMOS sink takes its
standing 16.8 uA off, and a 1:1 NMOS mirror feeds a 1:8 PMOS source into `in` behind a two-stage gate
filter. The corner follows resistors and a capacitor, and the amplifier's own loop keeps the follower's
gain, 0.6 to 0.9, in it at every current: the first version, whose V-to-I ran through the mirror's
input device, oscillated from 100 uA (doc/failures/loop_local_oscillation.rst). A 4 uA standing current
into `inr` lets the loop correct an offset of either sign. While `lon` is low, and about 2.3 us after
the bias is up, the loop is held with the follower at its standing point and the source off; it is
released in three steps 250 ns apart (doc/failures/loop_release_sequence.rst), so a supply ramp with
both pins tied high passes through the same hold. With `loop_en` low the loop is off and held, and
every locked row, the trim and the specified benches run in that state; a switch at the head of its
sense network then parts the network from `outb`, which would otherwise charge it after every power-up
(doc/failures/startup_sense_network.rst). The loop is drawn and runs as its extraction (section Layout). The Verilog-A model covers `loop_en` low only.

The loop's rows are the project's own (signoff/postdiode_tia.toml). Its stability is judged at both
ends of its range by kicked transients at 5 ns a step (the `loop_stability` bench, nominal devices) and
by Tian's probe inside the block at the follower's gate as well as at `in`. The figures below are from
the same CI run of 2d30cf3: the loop bench with 20 fixed-seed samples at each locked corner, the other
loop benches with nominal devices.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| DC range, Zt within 1 dB and mean within 3 mV | at least 250 uA | 250 uA in 2 of 100 samples; 500 uA, the top of the sweep, in the rest | ss_hot samples 1 and 19 | extracted macro |
| Bandwidth, loop on, dark and 2 uA | at least 1.5 GHz | 1.655 GHz | ss_hot sample 19 | extracted macro |
| Input noise, loop on, dark and 2 uA | at most 300 nA rms | 291.2 nA rms | ff_hot sample 14 | extracted macro |
| Low-frequency corner of out - outb, 2 uA and 250 uA | at most 250 kHz | 124 kHz | ff_cold sample 15 | extracted macro |
| Phase margin of the offset loop at `in`, 0 and 250 uA | at least 60 deg | 64.6 deg | ff_cold sample 15 | extracted macro |
| Phase margin of the loop inside the block, at the follower's gate, 0 and 500 uA | at least 60 deg | 69.9 deg | ff_hot sample 12 | extracted macro |
| Ripple of out - outb after a 1 uA kick, 0, 100, 250 and 500 uA, 5 ns steps | at most 1 mV | 0.14 mV | ff_hot | extracted macro |
| Residual offset, loop on | at most 3 mV | 2.18 mV | ss_hot sample 9 | extracted macro |
| Settling, 0 to 100 uA and back, within 3 mV | at most 20 us | 14.7 us | ss_hot sample 1 | extracted macro |
| Settling, 400 to 500 uA and back, within 3 mV, 5 ns steps | at most 20 us | 14.9 us | ss_cold | extracted macro |
| Wake-up, from en and from a 1 us supply ramp, within 3 mV | at most 20 us | 12.2 us | ff_hot sample 19 | extracted macro |
| Source's peak during wake-up | at most 50 uA | 40.7 uA | ff_hot sample 6 | extracted macro |
| Power of the loop, dark | at most 0.2 mW | 0.04 mW | tt | extracted macro |
| Overload, PRBS7 at 250 uA average, 10 dB extinction: errors | 0 | 0 | every corner | extracted macro |
| Overload: eye at the CML pair | at least 50% | 88.8% | ff_hot | extracted macro |
| Loop null, untrimmed, 100 uA | at most 3 mV | 0.25 mV | ff_hot | extracted macro |

With the loop on, the input noise grows with the average current, about as the photodiode's own shot
noise does (doc/datasheet.rst, section Offset loop mode). A review of the redesigned loop found five
faults that no row covers yet, listed in `signoff/pending` and doc/design_review.rst (N1 to N5): the
loop locks with its source off when the light steps well past its range (1.2 mA at tt), supply ripple
reaches `in` through the follower's resistor to vdd (2.4 uA per mV between the loop's crossover and the
gate filter), a slow supply ramp releases it early, its integrator winds up in overload, and a short
supply cycle shortens the hold.

## Layout

Every analog block is drawn by a short script in layout/ from the kit's PCells (`make layout`; what the
scripts share, the PCell call, resistor units, gate bars, labels and the picture, is layout/kit.py) and
passes the kit's DRC deck and LVS in a configuration of its own, kind analog, at tt, ss_cold and
ff_hot, with one row on that block alone. Every bench of signoff/postdiode_tia.toml runs the six blocks
as Magic's extraction (capacitance); the decoder runs as the kit's cells and the CML pair as the bench's
schematic. Figures from the `signoff run` of each block's configuration in the CI run of 2d30cf3.

| Block | Size | Area | Extracted wiring | Matching | Own row, limit | Worst |
|---|---|---|---|---|---|---|
| tia_stages | 24.2 um x 18.1 um | 439 um2 | 63.0 fF | M1 and the replica's input in one row, dummy A B A A B A dummy | open-loop gain, at least 13 | 17.5 at ss_cold |
| rf_array | 31.8 um x 29.2 um | 927 um2 | 50.3 fF | rppd units of one width in one direction, a dummy at each end | switch drift at codes 0, 7, 15, at most 0.5% | 0.07% at ss_cold |
| replica_rf | 38.0 um x 63.1 um | 2400 um2 | 56.5 fF | rppd units of rf_array's width, direction and pitch | low-pass corner, 0.8 to 2.0 MHz | 1.11 MHz at ss_cold, 1.62 MHz at ff_hot |
| offset_dac | 37.6 um x 6.4 um | 242 um2 | 21.2 fF | the seven unit sinks in one common-centroid row, D 2 1 2 0 2 1 2 D | smallest step over the mean step, at least 0.5 (20 samples) | 0.69 at ss_cold sample 13 |
| bias_mirror | 92.4 um x 77.6 um | 7168 um2 | 426.3 fF | each mirror pair interdigitated with dummies at its ends | load current from vbp within 15% of 1 mA (20 samples) | 12.5% at ff_hot sample 17 |
| offset_loop | 119.9 um x 163.1 um | 19557 um2 | 1523.7 fF | sense pair common-centroid, D A B B A D; resistors as rows of units | local loop's phase margin at 0 and 500 uA, at least 60 deg | 68.4 deg at ff_hot |

The offset loop's `out`, `in`, `inr` and `outr` leave its right edge as short stubs at their devices
(0.3, 4.4, 0.7 and 1.4 fF of wiring), facing the core; `out` meets only the first 125 kOhm unit of the
integrator's resistor, which hides the switch and its wiring above about 20 MHz
(doc/failures/offset_loop_signal_pins.rst). The bias mirror's 10 pF MOS capacitor is drawn as 40
fingers of 40 um rather than 320 of 5 um, for 40 device instances in every simulation instead of 320,
and the enable nets and the loop's switched nets run clear of every bias line (doc/failures/
bias_mirror_enable_coupling.rst, offset_loop_bias_coupling.rst).
The planted layout faults are the input array's left dummy drawn as a signal unit
(tests/faults/dummy_joined_to_input.patch) and one unit of the DAC's bit 2 left out
(tests/faults/dac_unit_left_out.patch); each block's LVS catches its own.

The floor plan (`make floor-plan`, layout/floor_plan.py, which places the drawn cells without wiring)
puts the core's column against the loop's signal edge and the bias block, whose nets are DC, above the
loop; `in`, `out` and `outb` leave on the right edge, toward the photodiode's pad and the
post-amplifier. The decoder's 140 um2 of mapped kit cells take one cell row along the top (the stock
flow's routed decoder counts 44 cells and 343 um2, which the row also holds).
The macro's outline is 169.7 um x 263.8 um (44780 um2). The metal between blocks is in no extraction, so
`core_wiring` in circuit/postdiode_tia.spice holds it, from the half perimeter of each net's ports at
0.1 fF/um:

| Net | in | out | outb | inr | outr | vbp | vcas | vbn |
|---|---|---|---|---|---|---|---|---|
| Length | 103 um | 62 um | 197 um | 91 um | 131 um | 192 um | 193 um | 280 um |
| Load | 10.3 fF | 6.2 fF | 19.7 fF | 9.1 fF | 13.1 fF | 19.2 fF | 19.3 fF | 28.0 fF |

![floor plan](doc/floor_plan.png)

| | |
|---|---|
| ![tia_stages](doc/tia_stages_layout.png) | ![rf_array](doc/rf_array_layout.png) |
| ![replica_rf](doc/replica_rf_layout.png) | ![offset_dac](doc/offset_dac_layout.png) |
| ![bias_mirror](doc/bias_mirror_layout.png) | ![offset_loop](doc/offset_loop_layout.png) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | analog in | photodiode cathode, 0.58 to 0.73 V in the dark, by corner |
| out | analog out | signal output, one gate of the CML pair |
| outb | analog out | filtered replica output, the other gate; high impedance (59 kOhm in series) |
| ibias | in | 50 uA bias current, sourced into the pin |
| gain[3:0] | digital in | gain trim, 0 = lowest feedback resistance |
| offset[3:0] | digital in | bit 3 selects the side (0 sinks from in, 1 from the replica), bits 2:0 the magnitude |
| en | digital in | enable, active high |
| loop_en | digital in | offset loop enable, active high, gated by en in the decoder (lon = en and loop_en); low, the loop is off and held, and the circuit is the specified one |
| vdd, vss | supply | 1.08 to 1.32 V |

## Trim

The trim procedure (`tia/trim.py`) is the Python that a tester runs once per die at 27 C and 1.2 V.
With the offset code at zero it applies 5 uA and 25 uA of DC photocurrent, takes Zt from the change in
out minus outb, and finds the gain code by binary search and a neighbour check. It then finds the offset
code in the dark, side first from the sign of the untrimmed offset, then the magnitude. A code counts as
converged when it reads closer to the target than both neighbours and within half of the larger adjacent
step. Any missing, stale or non-finite reading stops the procedure with an error. The tester waits
out start-up and wake-up before the first reading (doc/datasheet.rst, section Test floor).

The gain target is 1536 Ohm (63.73 dBOhm), not the nominal 1496 Ohm. A trimmed die loses up to about
0.5 dB at 1.08 V and 85 C, mostly because the load's drain-source voltage (vdd minus Vgs1) shrinks at
low supply, so the raised target centres every corner in the 63.0 to 64.0 dBOhm window.

Because `outb` sits behind the 59 kOhm low-pass resistor, the tester's input must present at least
1 GOhm and at most 1 nA of leakage on each output pin. A 10 MOhm input with 50 nA of leakage reads
`outb` several millivolts low; in a run outside CI at tt, the trim then left 6.0 mV of offset on the die. The simulated
tester loads the outputs with the specified worst case during trim only.

## Use

Required tools: `signoff`, the project's sign-off command (only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list), ngspice 45 with
libngspice, Yosys with `read_slang`, the IHP SG13G2 kit under `$PDK_ROOT` and the ORFS platform files
under `$FLOW_HOME`, KLayout, Magic and netgen (for `signoff`'s DRC, LVS and extraction), and Python 3
with its venv module (Debian's python3-venv). The model needs OpenVAF, the decoder's bench Icarus
Verilog, and its flow OpenROAD with the ORFS scripts under `$FLOW_HOME`.

`make` and `make check` first make a virtual environment in build/venv with `python3 -m venv` and
install the pinned packages of requirements.txt into it, again for each change of the list; nothing is
installed outside build/. Every recipe runs with build/venv/bin first on PATH, so `python3` in the
benches that `signoff` starts is the environment's. To run `signoff sim` or a script by hand, put it
first too:

```
make packages
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/postdiode_tia.toml enable --corner tt --samples 0
```

`.ci/run` installs make, python3 and python3-venv with apt and runs `make check`.

| Command | What it does |
|---|---|
| `make` | maps the trim decoder to kit cells and runs every bench once at tt, nominal devices |
| `make check` | runs the tests, prints the pending list and runs `signoff run` on every configuration in signoff/ |
| `make test` | the tests alone (pytest) |
| `make packages` | build/venv with the packages of requirements.txt |
| `make layout` | draws the six analog blocks into build/gds (kit PCells through KLayout, gdstk) |
| `make layout-png` | the pictures of the drawn blocks in doc/ |
| `make floor-plan` | places the drawn blocks in the macro's outline, prints the areas and the nets' estimated loads, and draws doc/floor_plan.png |
| `make sweep` | the input-device size sweep at tt, with its table |
| `make noise-table` | doc/noise_contributions.rst, the noise of each block at tt, 27 C and 85 C |
| `make model` | compiles model/postdiode_tia.va with OpenVAF into build/model |
| `make sensitivity` | doc/sensitivity.rst, a long PRBS through the model with its noise, about 5 minutes |
| `make plots` | the datasheet's plots in doc/, from the last `signoff run` of signoff/postdiode_tia.toml |

`make tables` prints the gm/ID and gate-capacitance tables that the circuit is sized from.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; postdiode_tia.spice only connects them |
| layout/ | one script a drawn block, kit.py (what they share) and floor_plan.py |
| rtl/ | trim_decoder.sv |
| model/ | postdiode_tia.va, the Verilog-A model for system runs |
| flow/ | the trim decoder's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks and the command benches (trim, function, sweep, model, logic, flow), photodiode and bond model |
| tia/ | trim procedure, ngspice session, measurements |
| scripts/ | decoder mapping to kit cells, device tables, sweep, noise and sensitivity records, datasheet plots |
| signoff/ | configuration, the specification's locked limits, pending list |
| tests/ | pytest cases; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, design failures, crossings, sweep, noise and sensitivity records, tool notes |
