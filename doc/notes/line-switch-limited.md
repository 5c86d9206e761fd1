# Delay cell limited by its switches

The first sizing had switches of 1.5 um (NMOS) and 3 um (PMOS) at minimum length behind 6 um starving devices. The cell then ran at 96 ps per cell at 0.7 V and still 80 ps at VCTRL = VDD, so the switches rather than the starving devices set the delay near the top of the window, and the delay only changed 1.65 times across the window (2.2 is needed for a 10% overlap of bands 00 and 01 with a 1 : 2 load step). We fixed it by making the switches about three times the starving device in W/L and splitting them into four fingers, which keeps their drain capacitance on the output low. The gain across the window is now about 2.4 at tt.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
