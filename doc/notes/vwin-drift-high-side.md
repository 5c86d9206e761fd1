# High-side drift at band 00's fast end, under-read

The acquire window was sized from closing rates that tb/window_drift.py took from two tuning runs
of a corner. Measured directly, band 00 at its acquire high trip closes on the keep VHI trip at
1.07 / 0.69 / 1.43 mV/K (tt / ss_hot / ff_cold, vwin bench run u3_vwin, schematic), against the
0.74 / 0.47 / 0.88 mV/K that the sizing used. At tt and ff_cold 20 K then takes 21.5 and 28.7 mV,
more than the 16.4 and 17.5 mV that the high acquire step leaves under ACQ alternation, and the
row drift_margin_hi is missed there. Raising the keep VHI tap by 12.5 to 13.6 mV now meets it at
every corner, as described below.

## Cause

The tuning bench reads band 00 at five points, the top one at the keep trip less 15 mV. After
20 K of warming the delay that VCTRL must hold lies above that run's top point, so
window_drift.py extends the end segment in a straight line. The line's gain falls towards the top
of the window (at tt 2.9 ns/V over the end segment, 1.8 ns/V between 0.683 and 0.703 V), so the
extension reads VCTRL's move about half as large as it is. At tt it gave 7.9 mV in 20 K where
the line read at the acquire trip and 20 mV above it at 47 C gives 14.5 mV (tuning runs
u3_tc_tt against run u3_vwin_rate_tt). The low side is read inside both tables and was not
affected in the same way (0.54 against 0.50 mV/K at tt).

## The keep VHI tap raised

The acquire high trip has little room to come down, because the acquire overlap at ss_hot is
close to its 10% row. So we raised the keep VHI tap alone. Rtop gives 2.5u of its length to Rhia,
which is now 1u x 11.15u. The sum of the two stays the same, so the ladder current and every tap
from acqhi down stay where they were, and refhi rises by the whole 12.5 to 13.6 mV. The keep
window grows by that much on its top side only.

| trip (vwin bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| vhi_trip_v, before (run u3_vwin) | 0.69985 V | 0.65556 V | 0.73027 V |
| vhi_trip_v, after (run u6_a1_final_vwin) | 0.71272 V | 0.66803 V | 0.74389 V |
| vhi_acq_v, before / after | 0.68301 / 0.68300 V | 0.63938 / 0.63937 V | 0.71231 / 0.71230 V |
| vlo_acq_v, before / after | 0.51090 / 0.51089 V | 0.47284 / 0.47284 V | 0.52982 / 0.52982 V |
| vlo_trip_v, before / after | 0.49766 / 0.49765 V | 0.46014 / 0.46013 V | 0.51566 / 0.51565 V |

drift_margin_hi is then 7.55 / 13.67 / 2.26 mV (tt / ss_hot / ff_cold), met at every corner. The
closing rate does not change (1.065 / 0.684 / 1.425 mV/K against 1.074 / 0.689 / 1.433), since
the acquire trip and the line are the same. drift_margin_lo reads 3.08 / 4.31 / 1.72 mV on an
unchanged low side. That it moves at all comes from band 00's line point at the acquire low trip,
which is the last step of its run and reads up to 8 ps apart between runs that differ by 10 uV
of VCTRL (1996.5 against 2001.0 ps at tt, runs u3_vwin and u6_a1b_vwin). The low rate at tt has
read 0.497, 0.444 and 0.485 mV/K on the same low side, so that row carries about 1 mV of bench
noise.

## Attempts

| attempt | change | drift_margin_hi (tt / ss_hot / ff_cold) | acquire_overlap at ss_hot | other figures | runs | kept |
|---|---|---|---|---|---|---|
| 1 | Rtop 97u to 94.5u, Rhia 6.2u to 11.15u (keep VHI trip up 12.9 / 12.5 / 13.6 mV) | 7.55 / 13.67 / 2.26 mV | 10.05% | drift_margin_lo 3.08 / 4.31 / 1.72 mV, acquire_overlap 15.38% at tt and 16.14% at ff_cold, range_high 607.3 MHz at ss_hot | u6_a1_final_vwin, u6_a1_tuning_ss_hot, u6_a1_tuning, u6_pdcp_a1 | yes |
| 2 | Rtop 94.96u, Rhia 11.01u, Rmid 32.81u (keep VHI trip up 10.5 / 10.2 / 11.1 mV, acquire VHI trip down 2.0 / 1.9 / 2.1 mV) | 6.34 / 13.12 / 1.44 mV | 9.50%, missed | range_high 603.8 MHz at ss_hot | u6_a2b_vwin, u6_a2_tuning_ss_hot | no, acquire_overlap missed |
| 3 | Rhia in rsil, 0.5u x 284u (3100 against 170 ppm/K), Rtop 94.55u, sized to attempt 1's taps at ff_cold | 17.05 / 33.62 / 3.39 mV | 10.29% | range_high 588.5 MHz at ss_hot, missed, acquire VHI trip down 4.4 / 10.0 / 0.1 mV and keep VLO trip down 2.6 / 6.0 / 0.1 mV, drift_margin_lo 2.15 / 3.95 / 1.14 mV, high rate at ff_cold 1.382 mV/K | u6_a3_vwin, u6_a3_vwin_ss_hot, u6_a3_tuning_ss_hot | no, range_high missed and acquire trips moved |

Attempt 2 shows what the acquire high trip costs. 2 mV lower gave 9.50% of overlap at ss_hot
against attempt 1's 10.05%, about 0.27% a millivolt, close to the 1.5% per 5 mV that we had
estimated.

Attempt 3 tried to let the high step grow with temperature, as the line's drift does. Over the
20 K of the row the silicide step gains only 6%, which is 1.9 mV at ff_cold, and it cut the
closing rate there from 1.425 to 1.382 mV/K. Between the corners, however, the same coefficient
works over 67 to 98 K. Sized for ff_cold, the step is 38.5 mV at tt and 48.9 mV at ss_hot, and
the longer ladder moves every tap below it. The acquire high trip at ss_hot falls by 10 mV, and
range_high there drops to 588.5 MHz. The overlap held at 10.29% only because the keep window's
new top moved the tuning table's points as well. The ss_hot run needed the alternating ramps
widened to 30 mV, because half the step no longer fit in 22 mV. Both that and the sigma of an
rsil step were run from a scratch copy of the bench.

## What the higher keep top costs

No other cell reads vwin's refhi. lf has its own copy of the ladder for the precharge, so the
start levels stay at 0.709 / 0.663 / 0.743 V in band 00 (startup bench, note on the detector's
blind time). They now lie 3.7 / 5.0 / 0.9 mV below the keep VHI trip, where they used to lie
just above it, and 24 to 31 mV above the acquire high trip. VHI is therefore no longer set at
every release in band 00, which the search never relied on, because it ignores VHI until the
decision time. The startup bench meets start_margin with 427.7 / 800.7 / 255.7 ps (run
u6_startup), against 424 / 800 / 256 ps in the last clean-clone CI run.

The larger high step also settles a little further from its tap after each ACQ change. The row
acquire_tap_error reads 0.159 / 0.226 / 0.108 mV against 0.073 / 0.124 / 0.031 mV before (runs
u6_a1_final_vwin and u6_base_vwin), well inside its 1 mV, and the taps settle in 3.60 / 3.76 /
3.44 ns against 3.53 / 3.69 / 3.41 ns.

The pdcp bench places its highF points 15 mV above the keep VHI trip, moved in to 600 MHz where
the line there is faster. At tt and ss_hot both high points sit at 600 MHz already, so they move
by only 1 mV. At ff_cold high300 (band 11) rises by 11 mV, where the pump's net current moves
from -0.025% to -0.028% of the sink current. The nominal runs give these figures:

| point (nominal pdcp runs, schematic) | tt, before / after | ss_hot, before / after | ff_cold, before / after |
|---|---|---|---|
| high300, VCTRL | 0.6607 / 0.6618 V | 0.6231 / 0.6238 V | 0.7453 / 0.7567 V |
| high300, spe | +11.74 / +11.76 ps | +2.59 / +2.61 ps | +18.13 / +18.31 ps |
| high450, VCTRL | 0.6607 / 0.6618 V | 0.6231 / 0.6238 V | 0.5672 / 0.5681 V |
| high450, spe | +11.74 / +11.76 ps | +2.59 / +2.61 ps | +14.28 / +14.30 ps |

The runs are u6_pdcp_base (the cell before) and u6_pdcp_a1. Every other point moves by less than
0.02 ps. The high300 point at ff_cold is now held at 600 MHz in band 11, below the new keep top
plus 15 mV, and it gains 0.18 ps. The run on the new cell stops with an error after its figures,
because the committed line table (tb/pdcp_line.toml) does not reach the new top, and the run
before already missed pdcp_line_table at ff_cold (-0.48%), so the table must be written again
either way. The mismatch samples were not run.

The tuning bench places its four line points a band by the keep window (its ends and two points
near its middle), so the acquire edges are read from a table whose points moved up with the keep
top. With the acquire trips and the line unchanged, acquire_overlap reads 15.38 / 10.05 / 16.14% and range_high 955.4 / 607.3 / 1408.8 MHz
(runs u6_a1_tuning and u6_a1_tuning_ss_hot). The cell before reads 10.62% and 612.2 MHz at ss_hot
on the same bench (run u6_base_tuning_ss_hot), and 15.88 / 16.13% at tt and ff_cold (run
u3_tuning). Both rows are still met, but the 0.57% and 5 MHz at ss_hot are the straight-line
reading between points 55 to 70 mV apart, not the circuit, and they leave the overlap row only
0.05% of spare. Reading the line at the acquire trips themselves would remove this.

The model parameter files were written again with make model-params (runs u6_model_params). Their
fmax_mhz, which tb/model.py takes from the keep trips, rises to 1057.7 / 680.0 / 1545.1 MHz, and
the model's lock cycles stay at 26 / 28 / 24. model_line_case reads 0% at tt (run u6_modelline),
and the logic bench runs 103 cases with 0 failures on the new files (run u6_logic).

The transistor loop at 600 MHz (loop bench, run u6_loop, schematic) locks at every corner,
searched at tt and ss_hot and forced to band 01 at ff_cold, with LOCK after 52 / 48 / 52 cycles,
VCTRL 0.541 / 0.614 / 0.564 V, spe_ps 1.43 / -2.19 / 4.05, agree_err_pct 5.00 / 10.73 / 6.59 and
dj_pp_ps 0.33 / 0.75 / 1.12. Every loop row is met. The ripple at tt and ss_hot is about twice
the 0.15 / 0.42 ps of runs lp_loop_C, which were taken on an earlier state of the project and
not repeated on the cell before. A larger kick from the high comparator switching between taps
30 mV apart would fit, since ACQ alternates while locked, but this was not taken apart.

## Trip ramps at the raised tap

Two bench failures came with the 30 mV step. The alternating run spans both taps of a side
around their midpoint, and at 15 mV either side it no longer reached the keep VHI tap at ff_cold
("flag does not change on both the rising and the falling ramp", run u6_a1_vwin). The span is now
22 mV. In the same run the keep trip ramp at tt stopped with "Timestep too small" at ckin, the
CK4 buffer's input behind its 50 ohm source, on a clock edge. Gear integration ran through it but
failed the same way on attempt 2 at ss_hot. 5 fF on ckin fixes both, and the old cell's trips read
the same to 0.1 uV with it (tt, scratch). The vwin bench took 106.3 / 99.7 / 97.2 CPU-s (run
u6_a1_final_vwin) against 83.1 / 75.9 / 90.7 CPU-s for the cell and bench before (run
u6_base_vwin), most of it from the wider alternating ramps, on a machine shared with other runs.

The alternating run now takes its ramps from the static keep and acquire trips of the same
bench run. Each side's ramps reach 6 mV past both trips of the side, the least that the 22 mV
span left on the high side at ff_cold, and where the two trips lie further apart VCTRL slews
across the middle of the ramp in four cycles, from 6 mV past one trip to 6 mV short of the other.
Every cut is a whole number of steps, and an even number of cycles comes off before each
decision that is left, so every remaining decision sees the same VCTRL and the same ACQ state
as before. The ramps at each corner and the run's time points, before and after, are these
(runs cpucut_c4_vwin_C_base and cpucut_c4_vwin_ss_hot_after, cpucut_c4_vwin_ff_cold_after and
cpucut_c4_vwin_tt_after2 against cpucut_c4_vwin_tt_base2, schematic, pinned to one core each
and side by side with the unchanged tree):

| corner | low side span | high side span, gap | alternating run points | bench CPU-s |
|---|---|---|---|---|
| tt | 13 mV | 21 mV, 8.5 mV | 31134 / 19185 | 131.5 / 116.3 |
| ss_hot | 13 mV | 21 mV, 8.0 mV | 29098 / 18311 | 126.1 / 99.2 |
| ff_cold | 14 mV | 22 mV, 9.5 mV | 30864 / 19713 | 132.9 / 102.4 |

Every trip reads the same to 1 uV, and the drift gaps and margins to 0.2 uV. The CPU times are
from a machine with other runs on it, and the bench's drift runs take the rest of its time.
