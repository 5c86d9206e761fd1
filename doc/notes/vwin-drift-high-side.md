# High-side drift at band 00's fast end, under-read

The acquire window was sized from closing rates that tb/window_drift.py took from two tuning runs
of a corner. Measured directly, band 00 at its acquire high trip closes on the keep VHI trip at
1.07 / 0.69 / 1.43 mV/K (tt / ss_hot / ff_cold, vwin bench run u3_vwin, schematic), against the
0.74 / 0.47 / 0.88 mV/K that the sizing used. At tt and ff_cold 20 K then takes 21.5 and 28.7 mV,
more than the 16.4 and 17.5 mV that the high acquire step leaves under ACQ alternation, and the
row drift_margin_hi is missed there.

## Cause

The tuning bench reads band 00 at five points, the top one at the keep trip less 15 mV. After
20 K of warming the delay that VCTRL must hold lies above that run's top point, so
window_drift.py extends the end segment in a straight line. The line's gain falls towards the top
of the window (at tt 2.9 ns/V over the end segment, 1.8 ns/V between 0.683 and 0.703 V), so the
extension reads VCTRL's move about half as large as it is. At tt it gave 7.9 mV in 20 K where
the line read at the acquire trip and 20 mV above it at 47 C gives 14.5 mV (tuning runs
u3_tc_tt against run u3_vwin_rate_tt). The low side is read inside both tables and was not
affected in the same way (0.54 against 0.50 mV/K at tt).

## Open

The high step cannot take 5 to 12 mV more. Band 01's gain near the top of the ss_hot tuning
table (run u3_tuning) puts the cost of 5 mV at about 1.5% of acquire overlap (an estimate, not
run), and that overlap is 10.6% against its 10% row. The case that fails lies far outside the IP's range, because band
00's acquire top is at 962 MHz at tt and 1412 MHz at ff_cold, while the IP locks from 300 to
600 MHz. Only at ss_hot (612 MHz) can a reference in the range lock at band 00's top, and there
the row is met with 1.4 mV to spare. Judging the high side at the faster of the acquire trip and
the VCTRL of 600 MHz in band 00 would follow the range, but it is a change of the row's case and
is left to the design review. The row stays listed in signoff/pending.
