# Band overlap between the comparator trips

The tuning figures were first taken on a window of 0.2 to 0.4 V over the starving device's
threshold, and all three rows passed with room (overlap 41% at tt and 23% at ss_hot). The band
search, though, only keeps a band while neither vwin flag is set, and either trip can sit one
offset (15 mV) inside its measured place on another die. With the window taken between vwin's
measured trips moved inward by 15 mV, the tuning bench at ss_hot gave an overlap of bands 00 and
01 of only 7.3% (band 00 down to 316 MHz, band 01 up to 339 MHz), under the 10% row.

The switched unit was 8u x 8u of MIM, a little above the band-00 node capacitance, so band 01 ran
1.92 times band 00 at ss_hot. We cut the unit to 7u x 7u. The tuning bench (schematic, window
between the trips moved inward) then gives:

| corner | fmin_mhz | fmax_mhz | overlap_pct | 600 MHz falls in |
|---|---|---|---|---|
| tt | 144.1 | 1009.3 | 25.9 | band 00 (490 to 1009 MHz) |
| ss_hot | 85.3 | 641.2 | 17.7 | band 00 (316 to 641 MHz) |
| ff_cold | 236.0 | 1481.2 | 24.6 | band 01 (459 to 938 MHz) |

The smaller unit moves the band delay ratios away from 1 : 2 : 3 : 4, so the pump's band weights
no longer cancel the band load exactly and beta now rises less than proportionally with band.
The model's beta grid has to show the spread once it exists.
