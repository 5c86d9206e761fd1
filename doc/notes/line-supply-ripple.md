# Supply ripple at the last tap

The loop's bandwidth is 0.048 to 0.078 of the reference (29 to 47 MHz at 600 MHz), close to the
50 MHz of the supply_jitter row, so the loop does not simply stand aside while the line follows
the ripple. tb/supply.py therefore takes the row's figure from the whole IP with the loop closed,
and prints the figure with VCTRL held beside it.

## Bench

tb/supply_loop.cir holds the IP (spice/hundel.spice) at 600 MHz with 200 fF on every lane. The
reference comes through 50 ohm and is clean, and VDD comes through 1 ohm from a source that
carries 10 mV peak-to-peak at 50 MHz from the start of the run. The logic's outputs are sources:
the band is held, PRE is low, RSTB is released before the clock starts and EN rises in the third
cycle. A source on the IP's own VCTRL node (x1.vctrl) holds VCTRL through a switch until the
switch opens.

A run of the bench has four steps:

1. The band and the line bench's delay table of that band, read from tb/taps_line.toml, which
   the taps bench's nominal run measures at the same window (vwin's references, each moved inward
   by the 15 mV offset) with two steps a band, band 00 first. The one-period VCTRL is interpolated
   from the table.
2. A calibration run of the IP with EN low, no ripple and VCTRL held at the table's points for
   T + 50 ps and T - 50 ps, one edge each. The IP's lock VCTRL is interpolated between them. The
   IP's line is faster than the line bench's at the same VCTRL (0.6128 V against the table's
   0.6239 V at ss_hot), which this bench does not take apart. The line bench has a PMOS diode in
   place of the pump's input and a kit inverter in place of div4, and no wire loads on VBN, VBP
   and IB.
3. The ripple run, VCTRL held at that point. One ripple period from 14 ns after the clock starts
   gives the open-loop figures.
4. The same run, switch open. After 15 ns the next three ripple periods give the row's figure.

`jitter_pp_ps` is the peak-to-peak of FB's edge against its reference edge over the three periods,
mean taken out. It includes ckin, the lead-in cell and the buffers, because all of them sit on the
rippled VDD. `period_pp_ps` is the worst peak-to-peak within one ripple period, and `drift_ps` is the
mean of the last period less that of the first, which shows how far the loop had still to settle.
`line_pp_ps` is the line alone (FB - PH0), and `line_transfer` is its closed-loop figure over its
open-loop one.

## Figures

`signoff sim signoff/hundel.toml supply --corner C -j 1` (runs cutline_supply_C_after in /work/runs,
schematic, nominal devices, ACQ tied low):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 00 | 00 | 01 |
| VCTRL held (V) | 0.5404 | 0.6128 | 0.5651 |
| jitter_pp_ps, loop closed (row) | 5.61 | 18.69 | 5.58 |
| period_pp_ps | 5.61 | 18.54 | 5.58 |
| drift_ps | -0.08 | -1.24 | +0.02 |
| open_jitter_pp_ps, VCTRL held | 3.44 | 16.36 | 2.74 |
| line_pp_ps, closed / open | 2.59 / 3.73 | 10.10 / 7.77 | 2.80 / 2.24 |
| line_transfer | 0.69 | 1.30 | 1.25 |
| lock_error_ps (FB - PH0 - T in the closed periods) | +1.05 | -1.66 | +4.21 |
| cpu_s | 360 | 358 | 362 |

The row is met at every corner, by 1.3 ps at ss_hot. The closed loop raises FB's figure by about
14% at ss_hot, 63% at tt and twice at ff_cold, where the open-loop figure is small. At tt the
line's own share falls in the closed loop (line_transfer 0.69) while FB's figure rises. At ss_hot the buffers
and ckin carry about as much as the line, as before (PH0 against the reference moves by about
10 ps peak-to-peak in run taps_supply5_ss_hot).

The line bench with VCTRL from a source gave 8.9 / 18.1 / 8.4 ps in the last clean-clone CI run
(tt / ss_hot / ff_cold). Two things changed those figures besides the closed loop:

- The old bench stopped its clock two cycles before the end of the run, so the last kept
  reference edge had no edge behind it in the line, and that FB edge came 2 to 6 ps late. At
  ff_cold this edge set the figure: the last of the twelve edges of one ripple period read +6.4 ps
  where the other eleven lay between -2.1 and +1.3 ps (run taps_supply2_ff_cold). The clock now runs
  to the end of the run and the kept edges stop two periods short of it.
- The open-loop figure is now taken in the IP, with the real detector, pump and divider on the
  rippled supply, where the line bench had a kit inverter in place of div4 and a PMOS diode in
  place of the pump's input. At ss_hot it reads 16.4 ps against 18.0 ps from the line bench over
  a single period (runs taps_final_supply_ss_hot and taps_supply2_ss_hot).

Runs taps_supply2_C, taps_supply4_C and taps_supply5_C in /work/runs are earlier versions of this
bench (schematic). The first two released EN into a loop started by `.ic`, and taps_supply2_C ran
the line bench's open-loop run with the old clock end beside it. taps_supply5_C held VCTRL as now
but started the ripple with the clock.

## Starting the loop

The first attempt released EN into a loop started at the lock point by `.ic`. The detector's
start took a DN pulse of about one period: the FB edge that arms the detector also sets DN, and
the REF edge that follows falls inside the arming latency, so DN lasts until the REF edge after
it. At ss_hot VCTRL fell by about 27 mV and the line came out about 70 ps slow. After 70 ns
(42 cycles) the loop still drifted by 1.1 ps across the measured periods, and the figure read
19.50 ps against 18.49 ps for its worst single period (run taps_supply4_ss_hot). Holding VCTRL through EN's release sends the start pulse into the
source, and the calibration run puts the held point within a few picoseconds of the lock point.
What is left at the release is the static phase error and the ripple's own shift of the lock
point (the line is about 3 ps slow while held at ss_hot, run taps_supply5_ss_hot), which the loop takes up slowly through
the filter's integrating capacitor. The -1.24 ps of drift at ss_hot is that tail. It enters the
row's figure, so the figure errs high by up to that much.

The measured periods start 15 ns after the release. They started at 25 ns before, where the
drift at ss_hot was -0.62 ps. Read from the waveforms of those runs, any start from 15 to 25 ns
gives the row the same figure at every corner, because its worst edges lie in the first period
at ss_hot and in the last one at tt and ff_cold (runs cutline_supply_C_before). From 10 ns it reads
20.47 ps at ss_hot, and over two periods in place of three 5.03 ps in place of 5.61 ps at tt. The
run up to the end of the third period is otherwise the same, so the open-loop figures do not
move, and the run with the 15 ns start gives exactly what those waveforms predict.

## CPU time

Most of the bench's time is the ripple run, 119 ns of the whole IP at 200 steps a period (15,760
time points, about 320 CPU-s). The calibration run takes about 1,000 points. The bench no longer
runs vwin's operating point or the delay table (about 560 points in band 00, and band 01 as well
at ff_cold), because the taps bench's line table holds the same result and its row
taps_line_table fails when it is stale. At tt every figure is the same to the last printed digit,
and the bench took 336 CPU-s against 385 (runs tt_supply_tt_after and tt_supply_tt_before,
schematic), of which about 7 are the table and the rest the load on the machine. At ss_hot
every figure is the same as well (supply_jitter 18.69 ps, runs tt_supply_ss_hot_before and
tt_supply_ss_hot_after, side by side on two cores), and the run took 333 CPU-s against 325, so
there the load outweighed the table. ff_cold was not run after this change. The CPU times in the table above are from runs beside the runs with
the 25 ns start, one on each of two cores (378.97 / 393.81 / 388.02 CPU-s before at tt / ss_hot /
ff_cold).
