# Kit cells missing from the leaf netlist

Under signoff the tuning bench stopped with "unknown subckt ... sg13g2_inv_2". signoff writes
into the leaf netlist only the kit standard cells that the listed leaf cells use, while
spice/dline.spice (its OUTN dummies) and the bench decks use a few more. tb/bench.py now writes
the kit cells that the leaf netlist lacks into the run folder and includes them after it, so no
cell is defined twice.
