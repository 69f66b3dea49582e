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
                 +---------------------------------------------------------------+
```

The input stage is a common-source NMOS (M1) with an NMOS cascode and a PMOS load, and the rppd
feedback array closes the loop from the output to the gate, so the input and the output both sit at
one gate-source voltage in the dark. No follower sits in the loop, because two gate-source drops do not
fit under 1.08 V at ss and -40 C. M1's Cgs + Cgd is about 50 fF, a fifth of the 250 fF of photodiode and
stray (doc/abidi_sweep.rst). A replica at half width and half current, with a 125 fF dummy input and
the same feedback resistance, gives `outb` the same operating point; its low-pass keeps the replica's
wideband noise out of the signal band. The offset DAC sinks 2.1 uA steps from either input.

In the dark `out` equals `outb`. Photocurrent drawn out of `in` raises `out` above that dark level by
Iph times Zt, so the CML pair sees a unipolar signal whose mean it must remove; the post-amplifier does
that, and the on-chip offset loop of later work will do it on the die. The function bench therefore
decides each bit against the mean of the output waveform, not against zero.

## Results

All figures are from `signoff run signoff/postdiode_tia.toml` on 2026-12-22, on the schematic (with
junction areas and estimated wire loads; no layout is extracted yet), trimmed at 27 C and 1.2 V and then
held at each corner. Rows with samples ran 20 fixed-seed mismatch samples at each of the five corners.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Transimpedance after trim | 63.0 to 64.0 dBOhm | 63.00 to 63.57 dBOhm | ss_cold sample 5, ff_hot sample 14 |
| Bandwidth with the bond | at least 1.5 GHz | 1.74 GHz | ss_hot sample 18 |
| Peaking with the bond | at most 1.5 dB | 1.34 dB | ff_cold sample 3 |
| Input noise, 100 kHz to 1.5 GHz | at most 300 nA rms | 265 nA rms | ff_hot sample 18 |
| Offset after trim | at most 4 mV | 2.48 mV | ss_cold sample 18 |
| Offset untrimmed (reported) | none | 9.44 mV | ff_cold sample 17 |
| Trim converges | 1 | 1 in all 100 samples | |
| Power at tt, CML load excluded | at most 7 mW | 2.01 mW | tt |
| Eye opening, 2.5 Gb/s PRBS7 | at least 70% | 96.9% | tt |
| Bit errors | 0 | 0 | every corner |
| Phase margin, signal loop | at least 45 deg | 58.5 deg | ff_cold |
| Phase margin, replica loop | at least 45 deg | 61.3 deg | ff_cold |
| Start-up settling after a 1 us ramp | at most 1000 ns | 437 ns | ss_cold |
| Tester load on the trim reading | at most 0.3 mV | 0.11 mV | ss_hot sample 2 |
| Abidi sizing penalty | at most 0.5 dB | 2.18 dB, unmet | tt |
| Model bandwidth | within 10% | not built yet | |

Stretch rows: bandwidth 2 GHz is missed in 25 of 100 samples (1.74 GHz at ss_hot), noise 200 nA in 93
of 100 (198 to 265 nA). Every unmet row and every part not built yet stands in `signoff/pending` with
its reason; `make check` prints that list.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | analog in | photodiode cathode, about 0.6 to 0.75 V |
| out | analog out | signal output, one gate of the CML pair |
| outb | analog out | filtered replica output, the other gate; high impedance (59 kOhm in series) |
| ibias | in | 50 uA bias current, sourced into the pin |
| gain[3:0] | digital in | gain trim, 0 = lowest feedback resistance |
| offset[3:0] | digital in | bit 3 selects the side (0 sinks from in, 1 from the replica), bits 2:0 the magnitude |
| en | digital in | enable, active high |
| vdd, vss | supply | 1.08 to 1.32 V |

## Trim

The trim procedure (`tia/trim.py`) is the Python that a tester runs once per die at 27 C and 1.2 V.
With the offset code at zero it applies 5 uA and 25 uA of DC photocurrent, takes Zt from the change in
out minus outb, and finds the gain code by binary search and a neighbour check. It then finds the offset
code in the dark, side first from the sign of the untrimmed offset, then the magnitude. A code counts as
converged when it reads closer to the target than both neighbours and within half of the larger adjacent
step. Any missing, stale or non-finite reading stops the procedure with an error.

Because `outb` sits behind the 59 kOhm low-pass resistor, the tester's input must present at least
1 GOhm and at most 1 nA of leakage on each output pin. A 10 MOhm input with 50 nA of leakage reads
`outb` several millivolts low; in a run outside CI at tt, the trim then left 6.0 mV of offset on the die. The simulated
tester loads the outputs with the specified worst case during trim only.

## Use

Required tools: `signoff`, the project's sign-off command (only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list), ngspice 45 with
libngspice, Yosys with `read_slang`, the IHP SG13G2 kit under `$PDK_ROOT` and the ORFS platform files
under `$FLOW_HOME`, and Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make` | maps the trim decoder to kit cells and runs every bench once at tt, nominal devices |
| `make check` | runs the tests, prints the pending list and runs `signoff run` on every configuration in signoff/ |

`make tables` prints the gm/ID and gate-capacitance tables that the circuit is sized from.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; postdiode_tia.spice only connects them |
| rtl/ | trim_decoder.sv |
| benches/ | ngspice decks and the command benches (trim, function, sweep), photodiode and bond model |
| tia/ | trim procedure, ngspice session, measurements |
| scripts/ | decoder mapping to kit cells, device tables |
| signoff/ | configuration, the specification's locked limits, pending list |
| tests/ | pytest cases; tests/cases holds the project's own test inputs |
| doc/ | design review, design failures, tool notes |
