# Tap error, cell and buffer sigma under mismatch

tb/taps.py runs ckin, the line and the phase buffers at 600 MHz with the kit's mismatch sections
loaded by the signoff header, one transient a sample. VCTRL steps down the threshold-based window
(threshold plus 0.2 to 0.4 V) in bands 00 and 01, each step settled for 8 ns, and the bench keeps
the fastest band that reaches one period. At tt and ss_hot this is band 00, as in the band search.
At ff_cold the threshold window lets band 00 reach 600 MHz at about 0.50 V, below VLO, which the
search would never keep. Taking the window from vwin's trips, as the spacing and supply benches do,
failed at ff_cold under mismatch, because vwin's own trip deck stopped with a time step too small
in sample 1, so the taps bench keeps the threshold window for now. The tap error is the worst spacing from T/8 at the step nearest one period, with the
spacings scaled to a line delay of one period. The same run gives the delay of cell 4 (crossing of
T3 and tn3 to crossing of T4 and tn4), the delay of its buffer (T4 to PH4) and the 20 to 80% rise
time of T4, each interpolated to one period.

| figure (taps bench, schematic, 600 MHz, band 00) | tt sample 1 | tt sample 2 | ss_hot sample 1 | ss_hot sample 2 |
|---|---|---|---|---|
| tap_error_ps | 9.83 | 15.53 | 8.38 | 14.21 |
| cell_delay_ps | 210.73 | 210.09 | 209.93 | 208.98 |
| pbuf_delay_ps | 231.29 | 232.18 | 319.45 | 319.63 |
| tap_rise_ps (20 to 80%) | 282.97 | 281.05 | 268.05 | 264.91 |

Two samples say little about a sigma. They were all that fitted the session, and the rows run 20
samples at each corner in CI. Still, tt sample 2 misses the 15 ps row, and the spread of the cell's
differential delay (under 1 ps between two samples) is far below that of the tap error. A tap is
read single-ended at T(k), so the mismatch between the two halves of a cell moves the tap edge
against the cell's crossing, and the weak keepers let that skew stand. The cell sigma row measures
the crossing, which is what the line's delay follows, while the tap error carries the half-cell
skew as well.

The tap edge at the pbuf input stays at 265 to 283 ps (20 to 80%) against the planned 150 to 250 ps, as
in the loop runs (275 to 281 ps).
