# pbuf: delay sigma against input capacitance

The first sizing of pbuf (NMOS 1.0/0.3 um, PMOS 1.5/0.2 um, then 1.2/2.4, 3/6 and 7/14 um)
had 7.6 fF of input and an estimated delay sigma of 2.0 ps at tt with a 200 ps input edge.
The threshold sensitivity runs showed why. With a starved input the first stage switches when
the device that turns on reaches a fixed overdrive, so its threshold offset moves the delay by
the offset divided by the input slope (about 0.25 ps/mV at 200 ps), and the NMOS of the first
stage alone gave 1.5 to 1.8 ps. Meeting 1.5 ps needs about 0.5 um2 of NMOS gate, which puts the
input near 10 fF. Smaller second stages did not help (2.0 to 3.3 ps), because they make the
first stage output slower. We kept the input under 8 fF (7.4 fF at tt) and accepted an estimate
of 1.6 to 2.1 ps at tt for 150 to 250 ps input edges, from the schematic sensitivity runs.
Either the input budget or the sigma budget has to move, or the tap edge has to get sharper.
