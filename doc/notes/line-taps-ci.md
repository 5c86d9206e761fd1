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
sigma of 2.81 / 3.01 / 2.11 ps (tt / ss_hot / ff_cold, `/work/runs/line_taps_C_leadin2`, schematic)
against 2.33 / 2.97 / 1.88 ps here. A change to pbuf that gains less than about a fifth cannot be
told apart in this bench.

At ff_cold the one-period point from two steps a band lands 3.7% short of one period (line
delay 1606 ps), where the scaling to one period takes up the rest. With three steps a band it
would land closer at a cost of two more edges a sample.

## Run time

A sample costs about 1,700 time points at tt and ss_hot, 600 of them in band 00's delay table
and 1,100 in the measuring run, which clocks 10.75 cycles after the supply ramp. At ff_cold band
00 does not reach one period inside the window, so the table runs band 01 as well, with its 12 ns
clock period, and the measuring run takes 1,260 points at a higher cost a point. That is why a
sample there costs about 30 CPU-s against 19 at tt.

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
