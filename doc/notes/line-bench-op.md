# Tuning bench operating point

After the keepers were made stronger, the transient operating point of the whole tuning bench at full supply stopped converging at tt ("timestep too small", trouble with node vdd). Every cell is a weak latch, and the solver could not settle the line together with ckin and the flop. The bench now ramps VDD up from zero over 1 ns, where the operating point is trivial, and starts the first step after 2 ns. A node set on the taps made things worse and was dropped.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.

With the lead-in cell in the line, PH0 crossed mid-rail once while the supply ramped, before the
first clock edge. The tuning bench paired that crossing with the first FB edge and failed at ss_hot
("an FB edge does not follow its own PH0 edge"). It now pairs only edges after the ramp. The spacing,
taps and supply benches find their edges from the clock's own times, so the ramp does not reach them.
