# Transistor loop at 300 MHz

At 300 MHz the search starts in band 00, which is far too fast at tt and ff_cold. The line is
released in band 00 at its shortest delay, 0.19 to 0.45 T, so PH7 sampled at REF is low and LONG is set at
release, the same as for a line that is too long. The logic therefore reads the flags once, 16
CK4 cycles after release, and steps to the next slower band on VLO whether LONG is set or not.
Only LONG with VLO clear in band 00 is taken as a reference above the range (see the start-up
and band search page, section Normal start). Between bands PRE is held for 8 CK4 cycles (107 ns
at 300 MHz), which must bring VCTRL back to its precharge level from wherever the last band left
it, so that the next band starts at minimum delay and under one period, and not on a harmonic.

We ran the closed-loop bench at 300 MHz with the logic searching from band 00 at the three
corners, to see both rules act on transistors.

## Runs

Each corner is one run of the closed-loop bench under `signoff sim`, through a local bench
entry (not in the sign-off configuration) with the same cells as the loop bench and the command
`python3 tb/loop.py --frequency 300e6 --search`:

```
signoff sim signoff/hundel.toml loop300 --corner tt --out loop300_tt
signoff sim signoff/hundel.toml loop300 --corner ss_hot --out loop300_ss_hot
signoff sim signoff/hundel.toml loop300 --corner ff_cold --out loop300_ff_cold
```

`--search` is needed at ff_cold, where the bench otherwise writes the fitted band into the
control register. Each run fits its own model from the block benches at the corner, so the
control window is that run's own vwin trips. All figures are from the schematic with nominal
devices, T/200 at most, and a 25 ps reference step. The walk of each search was read from the
run's loop.txt, with the raw flags and PH7 to PH0 taken just before the 14th CK4 edge after
release, which is what the logic sees through its synchronisers at the decision on the 16th.

## Band search

| corner | band | start delay (ps) | VCTRL at decision (V) | VLO VHI LONG SHORT | PH7 to PH0 | action |
|---|---|---|---|---|---|---|
| tt | 00 | 945 | 0.450 | 1 0 0 0 | 11110001 | next band |
| tt | 01 | 1471 | 0.511 | 0 0 0 0 | 11110001 | LOCK |
| ss_hot | 00 | 1506 | 0.469 | 0 0 0 0 | 11110001 | LOCK |
| ff_cold | 00 | 626 | 0.429 | 1 0 0 0 | 11110001 | next band |
| ff_cold | 01 | 958 | 0.473 | 1 0 0 0 | 11110001 | next band |
| ff_cold | 10 | 1324 | 0.512 | 1 0 0 0 | 11110001 | next band |
| ff_cold | 11 | 1701 | 0.549 | 0 0 0 0 | 11100001 | LOCK |

In every band LONG was set at release and cleared within four CK4 cycles, as the line grew
past 4T/7. Every band that the search left had pulled itself to one period (0.99 T) within
eight CK4 cycles, with VCTRL below vwin's VLO trip. So at the decision VLO was set and LONG was
clear, and the logic stepped on VLO. The case of the design review (second round, R10) in
which VLO and LONG are both set at the decision did not come up. Band 00 at ff_cold does reach
one period at 300 MHz in the schematic, with VCTRL at 0.43 V, far below the window (0.517 V),
so LONG clears there too. That band overshoots to 1.03 T seven cycles after release and
settles at 0.995 T. VLO and LONG were high together only in the first 16 ns after the band 00
release at ff_cold (3.6 ns in all), and never at a decision, so these runs do not test the
rule for that case. That is left to the logic bench.

Band 10 at ff_cold missed the window by 5 mV (0.512 V against a VLO trip of 0.517 V), in line
with the fitted model, which puts that band's slow end at 311 MHz.

VCTRL came back to the precharge level before every release: 0.709 and 0.708 V at tt, and
0.740, 0.743, 0.742 and 0.740 V at ff_cold, the last three after bands that had left it at
0.43 to 0.51 V. Every first delay after release was under one period, every tap code at a
decision was one run of ones, and no cycle of any band held the line at two periods (edges
paired by count from each release). The precharge path
therefore has the drive that a search from band 00 needs at 300 MHz (design review, R6).

## Start delay and blind time

The start delay is the bench's start_delay_ps for each release (FB of the first cycle after
release against the next PH0 edge, plus T). The blind times are the start-up bench's own, from
its trials at 300 MHz (see the start-up bench on the latched start control, section Results).
They are taken at the scpd pins and the start delays here at PH0 and FB, so the margins are
close but not exact.

| corner | band | start delay (ps) | blind time (ps) | margin (ps) |
|---|---|---|---|---|
| tt | 00 | 945 | 825 | 120 |
| tt | 01 | 1471 | 825 | 646 |
| ss_hot | 00 | 1506 | 1137 | 369 |
| ff_cold | 00 | 626 | 620 | 6 |
| ff_cold | 01 | 958 | 620 | 338 |
| ff_cold | 10 | 1324 | 620 | 704 |
| ff_cold | 11 | 1701 | 620 | 1081 |

The first FB edge was caught in every band, and each line grew toward one period. Band 00 at
ff_cold starts 18 ps shorter than in the start-up bench (644 ps). VCTRL is released at 0.740 V
here against 0.743 V there, and the two benches measure at different nodes. Its margin of 6 ps
is well under the 100 ps of row start_margin and within the blind trials' 25 ps step, so the
search at 300 MHz at ff_cold depends on a margin that mismatch can take away. A lost edge holds
VCTRL at the rail (start-up and band search page, section Precharge level and the detector's
blind time), so band 00 would then end with VHI in FAIL instead of a step to band 01.

## Results

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands walked, band locked | 00, 01 | 00 | 00, 01, 10, 11 |
| locked, loop_locked, logic_lock | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| band_forced, expected_band | 0, 01 | 0, 00 | 0, 11 |
| logic_lock_cycles, cycles_to_lock | 52, 25 | 52, 23 | 56, 29 |
| spe_ps, dj_pp_ps | -26.8, 0.59 | -36.7, 0.21 | -19.6, 0.35 |
| spacing0_ps to spacing7_ps | 410.7 to 415.6 | 408.2 to 418.8 | 411.2 to 417.1 |
| tap_sys_err_ps | 6.00 | 8.47 | 5.47 |
| vctrl_v (window) | 0.511 (0.499 to 0.702) | 0.469 (0.461 to 0.658) | 0.549 (0.517 to 0.732) |
| start_delay_ps (last release) | 1471 | 1506 | 1701 |
| power_mw | 3.51 | 2.54 | 5.30 |
| agree_err_pct, model_nonlinearity_pct | 4.2, 0.46 | 2.3, 0.02 | 6.2, 0.07 |
| cpu_s (blocks and loop) | 2655 | 1458 | 5339 |

logic_lock_cycles and cycles_to_lock count from the last release. T/8 is 416.7 ps. Part of
each tap error is the static phase error spread over the eight taps (-3.4, -4.6 and -2.4 ps a
tap). The rows of the table that judge these figures are set at 600 MHz, so none of them
applies here directly. The three runs shared the eight cores with each other and with two to
five other ngspice processes.

Every corner locks in the band the fitted model picks. The held VCTRL is close to the VLO trip
at tt (12 mV) and ss_hot (8 mV), because 300 MHz sits near the slow end of band 01 at tt and of
band 00 at ss_hot. A few millivolts of trip offset would send the ss_hot search on to band 01,
which holds 300 MHz well inside its range (169 to 413 MHz by that run's fit).

## Time bound of a searched run

The bench bounds a searched run by the band that the fitted model picks. At ss_hot that band is
00 with 300 MHz 2% above its slow end, and a search that went on to band 01 would have run past
the bound before its step response was in. The bound now allows one band more when the
reference lies within 10% of the fitted band's slow end (see the closed-loop bench note,
section Transistor run). At 600 MHz the bound is unchanged at all three corners. None of the
three runs here walked further than the fitted band, so the longer bound was not used.

## Not run

Mismatch samples, 450 MHz, the other corners of the table, and an extracted line were not run
at 300 MHz.

## At 300 and 450 MHz on the stronger pump legs

We ran the same local bench entry again after the pump's legs B and C grew by a finger and bands
01 to 11 moved to lf's upper precharge tap, at 300 MHz and, with `--frequency 450e6`, at 450
MHz. The runs are m6_loop300_C and m6_loop450_C (schematic, nominal
devices, logic searching from band 00). They shared the eight cores with a clean-clone CI run
and other benches.

| figure | 300 MHz tt | 300 MHz ss_hot | 450 MHz tt | 450 MHz ss_hot | 450 MHz ff_cold |
|---|---|---|---|---|---|
| band locked | 01 | 00 | 01 | 00 | 01 |
| cycles_to_lock | 18 | 18 | 28 | 26 | 16 |
| spe_ps | +1.3 | -1.8 | +2.3 | -2.7 | +3.6 |
| dj_pp_ps | 0.31 | 0.33 | 0.11 | 0.13 | 0.11 |
| vctrl_v (VLO trip) | 0.510 (0.499) | 0.468 (0.461) | 0.576 (0.499) | 0.538 (0.461) | 0.520 (0.517) |
| start_delay_ps | 1320 | 1507 | 1326 | 1510 | 896 |
| tap_sys_err_ps | 2.7 | 7.1 | 2.7 | 7.7 | 1.4 |
| agree_err_pct | 5.5 | 2.9 | 1.7 | 5.0 | 5.1 |
| power_mw | 3.55 | 2.56 | 5.17 | 3.76 | 5.91 |

The run at 300 MHz at ff_cold walks all four bands and had not finished when the bench's
120-minute limit stopped it, so it gave no figure. Every run that finished locked in the band
that the fitted model picks, with a static error within 4 ps.

Two cases settle more slowly than the 24-cycle target of the design review (second round, R1):
450 MHz at tt (28 cycles) and at ss_hot (26). The model bench of the same cells gives 23 and 20
cycles as its worst over frequency and start phase there. Both transistor runs decay with a
ratio of about 0.85 a cycle over their last 20 cycles, which is slower than the model's loop.
The small phase step of model_agreement does not show this, since it is measured near the lock
point and not over the large swing of VCTRL after release.

The locked VCTRL sits close to vwin's VLO trip in three cases: 11 mV at 300 MHz at tt, 6.5 mV
at 300 MHz at ss_hot and 3.3 mV at 450 MHz at ff_cold.
