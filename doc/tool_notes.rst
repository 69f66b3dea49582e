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
