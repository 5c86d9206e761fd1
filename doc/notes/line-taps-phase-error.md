# Tap error against the loop's static phase error

In lock the loop holds the line's total delay (PH0 to FB) at one period plus its static phase
error, so every tap spacing carries an eighth of that error. The taps bench used to scale the
spacings of its one measured edge by the period over their sum before it took the worst error
from T/8. That took the line's own error out of the figure: at the 40 ps limit of the static
phase error each spacing is 5 ps long or short, which the row never saw.

## What the bench does now

tb/taps.py still finds the band and the one-period VCTRL from two steps a band (the window's
ends, one edge each) and then runs one transient of ckin, the line and the phase buffers at
600 MHz. VCTRL is stepped once inside that transient:

| step | VCTRL | measured edge |
|---|---|---|
| slow | the table's point for a line delay of T + 100 ps | the sixth clock edge (five cycles clocked from power-up) |
| fast | the table's point for T - 100 ps, 1.7 cycles after the slow edge entered ckin | four cycles after the slow edge |

Each measured edge gives its eight spacings, the delay of cell 4, the delay of its buffer and the
tap rise time. Every figure is interpolated linearly in line delay between the two edges. The
spacings are taken at line delays of T - 40 ps, T and T + 40 ps, each judged against T/8, and
`tap_error_ps` is the worst of the three (`tap_error_short_ps`, `tap_error_norm_ps`,
`tap_error_long_ps`). The spacings at exactly T sum to T, so `tap_error_norm_ps` is the figure that
the bench gave before, without the scaling error of a point that missed one period. The cell,
buffer and rise figures are taken at T. A line delay more than half the steps' spacing outside
them stops the bench, because the table can miss one period by up to 4% (61 ps at ff_cold) and
anything further would be extrapolation.

The step is small (20 to 40 mV) and the clock keeps running, so the line settles faster than after
a stopped clock, but not completely. With nominal devices and the step taken two cycles after the
slow edge entered ckin, the edges that followed gave (scratch runs settle_tt and settle_ss_hot in
taps_scratch, schematic):

| cycles after the step | tt delay (ps) | tt scaled error (ps) | ss_hot delay (ps) | ss_hot scaled error (ps) |
|---|---|---|---|---|
| 1 | 1564.3 | 4.13 | 1567.6 | 4.57 |
| 2 | 1548.4 | 3.67 | 1554.5 | 2.14 |
| 3 | 1540.5 | 5.24 | 1548.3 | 1.79 |
| 5 | 1533.8 | 5.57 | 1543.8 | 2.10 |
| 8 | 1532.1 | 6.55 | 1542.2 | 1.91 |

The bench measures 2.3 cycles after the step, where the delay is still 10 to 15 ps from its final
value. That does not bias the figures, which are read against the delay measured on the same edge,
but the spacing pattern is still moving by 1 to 2 ps at tt. The slow edge, after five cycles from
power-up, is no more settled (the note CPU time of the line benches, section History in the line, has the history table).

## Figures

`signoff sim signoff/hundel.toml taps --corner C --samples 20 -j 2` (runs taps_final_taps_C,
schematic) and the same bench with nominal devices (`--samples 0`, runs
taps_final_nominal_C):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 00 | 00 | 01 |
| tap_error_ps, nominal devices | 7.64 | 9.52 | 6.99 |
| tap_error_norm_ps, nominal devices | 1.19 | 3.33 | 1.11 |
| tap_error_ps, mean / sigma / worst of 20 | 14.83 / 2.75 / 20.85 | 16.99 / 2.93 / 24.17 | 13.81 / 2.91 / 18.43 |
| tap_error_norm_ps, worst of 20 | 14.88 | 19.25 | 14.35 |
| samples over 15 ps | 10 | 15 | 7 |
| cell_delay_ps sigma | 1.48 | 1.60 | 1.32 |
| pbuf_delay_ps sigma | 2.61 | 2.71 | 2.25 |
| cpu_s a sample, mean / largest | 21.5 / 28.3 | 18.4 / 21.4 | 33.9 / 41.8 |

tap_error is missed at every corner, cell_delay_sigma is met at every corner (1.9 ps allowed) and
pbuf_delay_sigma is missed at every corner (1.5 ps allowed), as before. The worst sample is set by
the short line (T - 40 ps) at every corner, so the spacing that sets it is a short one.

The row's budget splits 15 ps into about 3 ps of systematic error, 5 ps from the static phase
error at its limit and about 7 ps from mismatch (cell sigma 1.6 ps, buffer sigma 1.3 ps, worst of
20 samples). With nominal devices the bench reads 7.6 / 9.5 / 7.0 ps (tt / ss_hot / ff_cold),
which is the first two shares together: 1.2 / 3.3 / 1.1 ps at T and the rest from the 40 ps. Only
ss_hot is over its 8 ps there. The mismatch share, the worst sample less the nominal figure, is
13.2 / 14.6 / 11.4 ps, about twice its 7 ps. The buffer sigma is 2.25 to 2.71 ps against the
1.3 ps it was planned at, while the cell sigma is within its 1.6 ps, so the phase buffers carry
most of the excess. As an estimate, scaling the mismatch share by the root sum square of the two
sigmas, a buffer at 1.3 ps would bring it to about 8.7 / 9.5 / 8.1 ps and the row to about
16.3 / 19.0 / 15.1 ps, still over 15 ps. The single-ended tap edge also carries the skew between
the two halves of each cell, which the cell sigma (taken at the crossing of both halves) does not
see, so the budget's 7 ps needs the buffer below 1.3 ps or that skew smaller, and ss_hot needs
about 1.5 ps less systematic error besides.

The scaled figure alone would have passed at tt and ff_cold (worst 14.88 and 14.35 ps) and missed
at ss_hot (19.25 ps). The clean-clone CI run of the scaled bench gave 16.09 / 19.60 / 14.17 ps,
which differ from these because that bench scaled a point up to 4% off one period.

## CPU time

The 60 samples took 1475 CPU-s in all (430 / 367 / 678 at tt / ss_hot / ff_cold), run two at a time
on two cores, against 1540 CPU-s in the last clean-clone CI run of the scaled bench. ff_cold takes
longer because band 00 does not reach one period there and the table measures band 01 as well.
