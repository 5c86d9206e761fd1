# More harmonic runs at ss_hot with the faster detector

With scpd's own detector halves, the model bench at ss_hot counts 24 harmonic runs of 104
where the kit-flop detector gave 8 (`signoff sim signoff/hundel.toml model --corner ss_hot
--out detector_model_ss_hot`, model fitted from the schematic blocks). The 8 of band
11 at 300 MHz are still there, and band 10 at 375 MHz and band 01 at 600 MHz now add eight
each. Every one settles at two periods with no flag set. tt keeps 0 runs of 144.

## Cause

These bands start over one period from the precharge level at ss_hot (band 01 at 2.41 ns
against the 1.67 ns period at 600 MHz, band 10 at 3.39 ns against 2.67 ns at 375 MHz). After
the first comparison, the FB edge of the next reference edge then arrives 0.72 to 0.75 ns after
a REF edge. The kit-flop detector was blind for 1.14 to 1.18 ns at ss_hot, so it lost that edge,
paired each REF edge with the FB edge that came after it and drove the line back towards one
period. The new detector is blind for 0.68 to 0.71 ns and catches the edge, so the pairing that
the first comparison set up holds and the loop settles at 2T.

So the long blind time had been keeping these starts out of the harmonic. A blind time of at
most about 540 ps at ff_cold and over about 750 ps at ss_hot would serve both needs at these two
corners, but it would lean on how the detector's delay spreads over the corners, leave little
room for the faster band 00 that the range margin needs, and still not cover band 11 at 300 MHz,
which settled at 2T with the kit flops too. We kept the faster detector and leave these runs to
the precharge fix below.

## Status

None of these runs can happen in use. Band 00 covers 320 to 645 MHz at ss_hot, the search tries
band 00 first, and so it never releases band 01 at 600 MHz or band 10 at 375 MHz, as it never
releases band 11 at 300 MHz. The row counts them all the same, and it was already missed at
ss_hot. The fix is the one already planned for band 11: precharging bands 01 to 11 to VDD, where
their delay is over the blind time and under one period. The shorter blind time leaves that fix
more room, since band 01's delay at VDD now has to exceed 0.71 ns instead of 1.14 ns at ss_hot.
