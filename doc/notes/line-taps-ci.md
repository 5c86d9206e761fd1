# Tap error and cell sigma in CI

The taps bench runs one mismatch sample a run at 600 MHz. It takes the window from vwin's
references (an operating point of the same sample), each moved inward by the 15 mV offset, as
the other line benches do with the trips. A trip run for every sample would cost more than the
line itself, and the trips follow the references within 0.1 mV at nominal devices and within
about 8 mV in the mismatch samples tried. Band 00 is measured at both window ends (one edge a
step). If it reaches one period inside the window the bench keeps it, as the band search would,
and otherwise it measures band 01 the same way. A second transient then clocks the line at 600 MHz with VCTRL at two points around one
period, one edge measured at each, with the step held under a fiftieth of the period. The spacings
are judged against T/8 with the line's total at T and at T plus and minus 40 ps, interpolated
between the two edges, and the cell delay, buffer delay and tap rise time are interpolated to one
period. The note Tap error against the loop's static phase error has the method and its
figures. Until then the bench measured one edge at the one-period point and scaled the spacings
to a line delay of one period, which the section below describes.

Measuring at the one-period point, rather than at the nearest of 50 mV steps, changes the
figure a good deal. At tt with nominal devices the nearest step was the window's bottom
(0.513 V, a line delay of 1.98 ns), and scaling that step to one period gave 5.2 to 11.3 ps
depending on the clocked cycles before it, against 2.6 ps at the one-period point (0.544 V),
all with a step limit of a fifth of the period.

Before, vwin's trip bench stopped at ff_cold in a mismatch sample (time step too small at the
CK buffer's input, at a clock edge, seed 1). With the CK source's edges at 100 ps instead of
50 ps that sample runs to the end, and so do seeds 3 and 4 (tb/vwin_trips.py with the kit's
mismatch sections at ff_cold: VLO 0.5137, 0.5065 and 0.5094 V, VHI 0.7272, 0.7311 and
0.7333 V for seeds 1, 3 and 4, 26 to 30 CPU-s each). Seed 2 ran to the end with either edge. The kit buffer in front of vwin shapes the edge that
vwin sees, so the trips do not depend on the source edge.

## Figures with the spacings scaled to one period

`signoff sim signoff/hundel.toml taps --samples 20 --corner C -j 1` (schematic, 20 samples a
corner, three such runs at a time on the machine), with the bench as it was before the static
phase error was taken in:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 00 | 00 | 01 |
| tap_error_ps mean / sigma / worst | 10.18 / 3.27 / 16.08 | 12.27 / 3.38 / 20.55 | 8.69 / 2.74 / 14.48 |
| samples over 15 ps | 2 | 2 | 0 |
| cell_delay_ps mean / sigma / worst | 209.08 / 1.51 / 211.83 | 208.71 / 1.62 / 211.87 | 208.09 / 1.39 / 210.72 |
| pbuf_delay_ps mean / sigma / worst | 234.85 / 2.33 / 241.39 | 321.01 / 2.97 / 329.38 | 165.63 / 1.88 / 171.30 |
| line delay at the measured point (ps), mean | 1663.9 | 1640.6 | 1606.0 |
| cpu_s a sample, mean / largest | 29.4 / 32.3 | 25.0 / 27.2 | 54.6 / 81.1 |

tap_error is missed at tt and ss_hot (two samples of 20 each), pbuf_delay_sigma is missed at
every corner (1.5 ps allowed), and cell_delay_sigma is met at every corner (1.9 ps allowed).
The buffer sigma is larger than the cell's although the buffer is not starved. The buffer reads
one single-ended tap edge, which is slow (280 to 290 ps from 20 to 80% at tt), while the cell
delay is the mean of two complementary crossings. The note on pbuf delay sigma by device takes
the buffer sigma apart: MN1's threshold on the slow tap edge, then the length of the short PMOS
in stages 2 and 4.

Twenty samples leave a sigma uncertain by about 16%. With a second lead-in cell in the line,
which shifts every later mismatch draw and leaves pbuf as it was, the same bench gave a buffer
sigma of 2.81 / 3.01 / 2.11 ps (tt / ss_hot / ff_cold, run line_taps_C_leadin2, schematic)
against 2.33 / 2.97 / 1.88 ps here. A change to pbuf that gains less than about a fifth cannot be
told apart in this bench.

At ff_cold the one-period point from two steps a band lands 3.7% short of one period (line
delay 1606 ps), where the scaling to one period takes up the rest. With three steps a band it
would land closer at a cost of two more edges a sample.

## Run time

A sample now runs only the measuring run, about 1,100 time points at tt, 1,030 at ss_hot and
1,240 at ff_cold, which clocks 10.75 cycles after the supply ramp (section Line table). The
nominal run at each corner still runs the delay table first. It costs about 600 points in band
00, and at ff_cold, where band 00 does not reach one period inside the window, band 01 as well
with its 12 ns clock period. When every sample ran its own table, a sample cost about 1,700
points at tt and ss_hot and 2,600 at ff_cold, about 30 CPU-s there against 19 at tt.

The table run stops 5 ns after the clock edge of its last step in band 00 and 8 ns after it in
band 01, once that step's rising edge has left FB, instead of at the end of the step's clock
period. Up to that time the run is unchanged, so every figure of every sample is the same to the
last printed digit (runs cutline_taps_C_before and cutline_taps_C_after). It saves 40 points a
sample at tt and 94 at ff_cold.

Two larger cuts were tried on samples 1 to 4 at tt and dropped:

- The table's steps at a 5 ns clock period in every band. The measuring run's VCTRL steps then
  moved by up to 1.1 mV, and tap_error by -0.54 to +0.49 ps a sample (runs cutline_try_t5_tt_N).
  The figures are interpolated between the two measured edges, so this is the integration's own
  error, and any cut that changes the run moves the figures by as much.
- Three warm-up cycles in place of five, with the same table. tap_error rose from 16.55, 16.52,
  11.31 and 18.69 ps to 19.72, 19.73, 14.46 and 18.71 ps (runs cutline_try_t5w3_tt_N), and with
  three cycles in place of four between the two measured edges to 18.98, 22.00, 15.93 and 19.20 ps
  (runs cutline_try_t5w3s3_tt_N). The line is still settling at five cycles (CPU time of the line
  benches, section History in the line), so the measuring run keeps its cycles.

## Line table

A sample's mismatch moves the line's total by about 1% (sigma 11 to 15 ps at the slow step), and
the sample's band and window do not hang on it. So the samples no longer run a delay table. They
read the band and the line of the nominal run at their corner from tb/taps_line.toml, which
`make taps-line-table` (tb/taps.py --table) writes from nominal runs at the three corners and
which says that it is generated. The nominal run still runs its own delay table and measuring
run, as before, and writes its band, its delay table and its two measured steps into its run
folder. It then prints `line_table_drift_pct`, the largest change of a step's line delay against
the committed table, and the row taps_line_table holds it within 0.2% at every corner. A change
to the line, the bias or vwin's references therefore fails that row until the table is written
anew, and the nominal run fails outright when it finds another band than the table's. With
the tt entry of the table made 0.5% slower in a scratch copy of the tree, the nominal run at tt
printed -0.498% and the row was missed (run tt_taps_stale_table).

Each sample steps VCTRL between the points at one period plus and minus 100 ps of the nominal
run's measured steps, interpolated in frequency. Its own one-period VCTRL is interpolated from
its two measured steps (`vctrl_v`) and must lie inside its own window, from its own vwin
references, or the sample fails because its band would not reach one period there. Its targets
at T and T plus and minus 40 ps must lie within REACH of its steps as before, and
`bracket_margin_ps` prints how far T plus and minus 40 ps lie inside them. `vctrl_table_v` is the
table's one-period VCTRL. The faster band was never in question: at ff_cold band 00 is 22% short
of one period at the window's bottom (1302 ps at 0.5306 V), and at tt and ss_hot band 00 is the
fastest band.

The first form placed a sample's steps from the nominal delay table alone, as the nominal run
does. The table's two steps lie at the window's ends, and at ff_cold its interpolation put the
slow step only 48 ps above one period in the measuring run, against the 100 ps asked for. With
each sample's own line on top of that, 6 of 20 samples at ff_cold had T plus 40 ps beyond their
slow step, by up to 17.5 ps, and the worst of them (sample 19, 19.07 ps) set tap_error (run
tt_taps_ff_cold_after). The table now also holds the nominal run's measured steps, and placing
the samples' steps from those keeps every target inside the steps. The margin was 28.6 to 61.3,
33.0 to 61.4 and 34.3 to 61.4 ps at tt, ss_hot and ff_cold in the 20-sample runs below. The
span stays 100 ps.

Moving every sample to the same two steps moves its figures by the integration's own error,
because the steps are no longer where the sample's own table put them. On samples 1 to 4 at tt
(runs tt_taps_tt_before and tt_taps_tt_after, schematic) the steps moved by 0.1 to 3.9 mV, and
tap_error moved by -0.64, +1.70, +0.56 and +0.22 ps, the most in sample 2, whose steps moved
most (2.7 and 3.9 mV). cell_delay_ps moved by -0.10 to -0.19 ps and pbuf_delay_ps by -0.09 to
+0.71 ps. The nominal runs print the same figures as before at every corner, since they run
the same decks (runs tt_taps_nominal_before, tt_taps_nominal_ff_cold_before and
tt_taps_line_table2). Their `vctrl_v` is now read from the measuring run, 0.5434, 0.6181 and
0.5659 V at tt, ss_hot and ff_cold, and the table's value that it printed before is
`vctrl_table_v` (0.5455, 0.6239 and 0.5729 V).

With 20 samples and the nominal run at each corner (runs tt_taps_C_after20, schematic), against
the clean-clone two-core CI run before:

| row | before, tt / ss_hot / ff_cold | after, tt / ss_hot / ff_cold |
|---|---|---|
| tap_error (at most 15 ps) | 21.0 / 24.0 / 18.6 ps | 20.31 / 24.23 / 18.59 ps |
| pbuf_delay_sigma (at most 1.5 ps) | 2.69 / 2.74 / 2.18 ps | 2.64 / 2.92 / 2.10 ps |
| cell_delay_sigma (at most 1.9 ps) | met, figures not kept | 1.50 / 1.64 / 1.31 ps |
| taps_line_table (within 0.2%) | | 0 / 0 / 0 % |

tap_error and pbuf_delay_sigma stay missed and cell_delay_sigma stays met. At ss_hot the
samples' steps now lie 8 and 3 mV below where the nominal delay table puts them, because there
the table's slow step lands only 60 ps above one period, and pbuf_delay_sigma read 0.18 ps more.

| corner | CPU-s before, 20 samples | CPU-s after, 20 samples and the nominal run | time points a sample, before / after |
|---|---|---|---|
| tt | 479 measured, 377 scaled (cutline_taps_tt_after) | 300 (279 and 20) | 1675 / 1110 |
| ss_hot | 410 measured, 315 scaled | 299 (276 and 23) | 1545 / 1026 |
| ff_cold | 752 measured, 652 scaled | 410 (374 and 36) | 2592 / 1237 |

The scaled figures are explained in the CI note (Line benches). The runs after ran two at a
time on two cores with other runs on the machine, and the samples' measuring runs took 9.6 to
21.8 CPU-s for about the same number of points, so the CPU figures move by about a fifth with
the load. By time points a sample costs two thirds of what it did at tt and ss_hot and under
half at ff_cold.

The supply bench reads the same table for its band and its one-period VCTRL, in place of its
own vwin references and delay table, which were the same deck at the same window. Its figures at
tt are the same to the last printed digit (supply_jitter 5.6119 ps, line_pp_ps 2.5865,
open_jitter_pp_ps 3.4407, lock_error_ps 1.0479, drift_ps -0.0846, vctrl_lock_v 0.54044 V, runs
tt_supply_tt_before and tt_supply_tt_after), and its CPU time went from 385 to 336 CPU-s. Its calibration and
ripple runs took the same 1,017 and 15,764 points in both, so the table's 565 points account for
about 7 CPU-s of that and the load for the rest.

