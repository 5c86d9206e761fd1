# Fastest band short of 600 MHz at ss_hot

The first complete cell (starving devices 6 um and 14 um, switches 5 um and 10 um) reached 883 MHz at tt but only 594 MHz at ss_hot, where the cell is about 1.5 times slower at the top of the window. We widened the starving devices to 8 um (NMOS) and 18 um (PMOS) and the switches to 6 um and 12 um. This cost some tuning gain across the window and moved the band ratios below 1 : 2 : 3 : 4, because the band 00 node capacitance grew while the unit load stayed at 8 um by 8 um.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
