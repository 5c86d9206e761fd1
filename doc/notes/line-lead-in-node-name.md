# Lead-in node shorted to the band bit

The first trial netlist of a second lead-in cell (see the note on band switch asymmetry) named
the first cell's outputs b0 and bn0. ngspice does not tell case apart, so b0 was the port B0, and
the first lead-in cell drove band bit 0. The spacing bench at tt stopped in its delay table
(band 00 at 0.6847 V: no settled edge in the step), because band 00 no longer stayed in band 00.
The trial then used l0 and ln0 and ran. Node names inside dline must not repeat a port name in
any case (B0, B1, VBN, VBP, T0 to T9).
