Tool notes
==========

Met while building the benches, besides those of the kit's own notes.

- libngspice does not read the ``.spiceinit`` that ``signoff`` writes for a command bench, so the kit's
  compact models are missing. The command benches turn that file's ``osdi`` lines into ``pre_osdi``
  lines of a ``.control`` block in the netlist they load.
- The session runs ngspice in the bench's run folder, where relative ``.include`` paths do not resolve.
  The command benches include the top level and the bench files by absolute path; plain decks keep
  relative paths, which ``signoff`` resolves from the project's root.
- A ``.noise`` sweep that ends at the integration limit stops just short of it on a log grid, so the
  benches sweep to 2 GHz and integrate to 1.5 GHz.
- ``wrdata`` writes a complex vector as two columns of the same name; the benches write real and
  imaginary parts as separate vectors.
- ``.noise`` keeps each device's output spectrum (``onoise_<device>`` and its components) only when the
  analysis has a points-per-summary argument (``noise v(out,outb) iph dec 40 1e5 2e9 1``); the noise
  table adds the devices by block.
- A drawn cell's extraction has the extractor's device names, so a deck that reads a device's
  operating point by its schematic name fails on the extracted core. The headroom bench reads M1's
  saturation voltage from a bench copy biased at M1's gate and drain voltages instead.
- In a configuration of kind analog, a second cell listed with ``layout = ""`` fails the spec check
  ("has no layout yet"), so the tia_stages block bench biases the stage with its own mirrors.
- ``onoise_spectrum`` and ``inoise_spectrum`` of ``.noise`` are densities (V/rtHz or A/rtHz), not their
  squares.
- ngspice only warns ("unrecognized parameter ... ignored") when an OSDI model card names a parameter
  that the model lacks, and runs on with the default. The session treats that line as a failure.
- A PWL source's run time grows with the square of its point count in ngspice 45 (80,000 points took
  28 s, 20,000 took 2 s); XSPICE ``filesource`` reads its file once and is linear. ``filesource`` sets no
  breakpoints, so the sensitivity script aligns its samples with the time step.
- The stock ORFS flow stops at once under ``make -j 2`` ("No rule to make target ...
  2_1_floorplan.sdc"), so ``flow/run.sh`` runs it serially. The flow also exits 0 with routing DRC
  violations left, so the flow bench counts them from the router's own report and log.
- ORFS's ``6_finish.rpt`` gives only the worst path over both Liberty corners; a hook after the final
  report (``flow/trim_decoder/corner_slack.tcl``) writes each corner's setup and hold slack.
- A current source written ``dc 0 pwl(...)`` gives 0 to an ``op`` but its PWL value at t = 0 to a
  transient's own operating point. The overload bench uses this so that the trim sees no light and the
  transient starts with the loop settled at the pattern's mean.
- ``signoff`` takes a figure far below its lone max as one printed without its unit's prefix (the
  loop null reads 0.037 mV at tt against 3 mV), so that bench lists it in ``as_printed``.
