# Kit cell file rewritten while ngspice read it

The model bench fits its blocks from two threads, and every deck it builds calls
`bench.kit_cells()`, which wrote kitcells.spice into the run folder again each time. One
thread could therefore truncate and rewrite the file while the other thread's ngspice was
reading it. A model bench run on a patched pump copy stopped this way with "Mismatch of
.subckt ... .ends" on sg13g2_dfrbpq_1, although the file on disk afterwards was complete, and
a rerun of the same copy passed. No CI run has failed on it so far, but any bench that fits in
parallel could.

The file is now written only when its text differs from what is there, through a file of its
own per process and thread that then replaces kitcells.spice whole, so a reader sees either
the old or the new file and never a partial one. A model bench at tt on the change ran
through (`signoff sim signoff/hundel.toml model --corner tt`, schematic).
