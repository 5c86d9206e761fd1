# Alternating tap spacing with weak keepers

A rising tap edge travels down two interleaved single-ended chains (T0, OUTN1, T2, OUTN3 and so on, and OUTN0, T1, OUTN2, T3), and only the keepers tie them together. With keepers of 0.15 um and 0.3 um at L = 1 um, the skew between INP and INN from ckin survived for the whole line, and at VCTRL = 0.54 V (tt, band 00) the tap spacings alternated 221, 193, 216, 196, 214 and 198 ps. With the keepers at 0.3 um and 0.6 um and L = 0.5 um the spacings are 219, 212, 217, 214, 216 and 216 ps, at the cost of about 5% more delay. This was a prototype run with kit inverters in place of the dummies. The taps bench must still check the spacing in every band.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
