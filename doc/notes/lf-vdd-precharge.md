# Precharge to VDD in the slower bands misses lock_time

The first per-band lf pulled VCP to VDD through an 8u/0.13u PMOS while PRE was high in bands
01 to 11. It removed the harmonic runs at every corner, but the model bench's lock_cycles rose
to 44 at tt (450 MHz, band 01) and 38 at ff_cold (600 MHz, band 01), against the 32 that
lock_time allows (run precharge_model_tt_vdd, run precharge_model_ff_cold_vdd,
schematic blocks).

The cause is the band that the search keeps. Band 01 is the normal band at 300 to 450 MHz at
tt and at 450 to 600 MHz at ff_cold, and bands 10 and 11 hold 375 and 300 MHz at ff_cold.
From VDD these bands start about 500 mV above the window, where the line's gain is a fraction
of its in-window value, and the loop spends 9 to 18 extra cycles crawling down.

We fixed it by leaving bands 01 and 10 at the old level, which already cleared the harmonic
runs, and giving band 11 a second ladder tap about 60 mV higher (see "Precharge level by band").
