# CI on two cores

CI (.ci/run, which runs `make test`) builds the netlists and the layout, runs pytest, then
`signoff run` on each configuration in signoff/. signoff sizes its parallel jobs from the CPU
affinity, so on a two-core machine it runs two bench jobs at a time and the wall time of the
sign-off part is close to the benches' CPU seconds summed and divided by two. CI has 120
minutes for one run of .ci/run, and we aim to stay under 90 on two cores with room for the
drawn line.

.ci/run prints the time of the whole script when it exits, passed or failed, as well as the
time of `make test`. `make cpu-times` (tb/cpu_times.py) lists the CPU seconds of every bench
run under build/signoff: each corner and sample of hundel.toml, each fault's rerun of its row
(faults/NAME/run/spec), and dline.toml's delay deck, whose ngspice log carries its analysis
time through `rusage time`. It sums them by bench and in all. A run that printed no cpu_s is
listed as such and left out of the sums, never counted as zero. After a failed `make test`,
.ci/run prints the list as well.

## What each bench costs

The first column is the last clean-clone CI run on eight cores, three corners together. CPU
seconds there include the slowdown of eight to eleven processes sharing the machine. The tt
columns are single runs of `signoff sim signoff/hundel.toml BENCH --corner tt -j 2`, pinned to
two cores with at most two ngspice processes on them (schematic).

| bench | CI, 8 cores, 3 corners | tt before | tt after | what sets the cost |
|---|---|---|---|---|
| loop | 4967 | 1133 (lead_loop_tt) | 903 (cutloop_tt_after) | about 200 reference cycles of the whole IP at about 125 steps a cycle, and the block benches of the model |
| taps | 1540 | 386 (cutline_taps_tt_before) | about 377 (cutline_taps_tt_after, see Line benches) | 20 mismatch samples a corner, each a measuring run of 10.75 cycles of the line and buffers, and a nominal run that adds the delay table of band 00 (section Taps: the line table) |
| pdcp | 1286 | 1136 (pdcp_mc_tt, 20 samples) | 865 (cutpdcp_after_tt, 20 samples and the nominal run) | 20 mismatch samples a corner of detector, pump and filter at five points (three at ss_hot) |
| model | 954 | 264 (cicost_model_tt_before), 294 (cutmisc_model_tt_before) | 248 (cicost_model_tt_after), 283 (cutmisc_model_tt_after) | the line deck (125 CPU-s at tt) and the detector deck (59, now 45 to 54) |
| start | 715 | 214 (cicost_start_tt_before) | 199 (cicost_start_tt_after) | 167 restarts of 2.75 periods, scpd's 338 transistors switching on every REF and FB edge |
| startup | 497 | 155 (cicost_startup_tt_before) | not changed (a bisection of the trials, tried in cutmisc_startup_tt_final, saved too little) | the whole IP released in four bands (about 100 CPU-s at tt), and 13 blind-time trials in one run |
| flags | 466 | 134 (cicost_flags_tt_before) | 95 (cicost_flags_tt_after2) | 42 line-delay steps at each of three frequencies |
| spacing | 362 | | not changed | every band at 300, 450 and 600 MHz |
| supply | 348 | 379 (cutline_supply_tt_before) | 360 (cutline_supply_tt_after) | the whole IP for 119 ns at T/200 with ripple on VDD, VCTRL held and then released |
| tuning | 228 | | not changed | five VCTRL steps a band |
| div4 | 167 | | | the divider swept up in frequency |

The faults rerun their rows at every corner: cp_leg_band_bit the model bench (about 950 CPU-s in
the CI run's terms), div4_feedback the div4 bench (about 170), and logic_lock_count the logic
bench. dline.toml adds DRC, LVS and extraction of dcell and dline and its delay deck on the
extracted line at three corners.

## What was cut

Nothing that a row or a printed figure reads was dropped.

- Loop: the block benches measure the line in bands 00 and 01 only, the bands that the search
  can keep at 600 MHz (Closed-loop bench, first section). The line deck spends most of its time on
  the slow bands, whose edges take longest to cross the line.
- Model and loop: the detector's blind-time and ARM trials stop about 200 ps past the slowest
  corner's threshold, and the precharge transient is 50 ns in place of 80 ns
  (Real-number model and its bench, Run time). Each threshold is read from the two trials either side of it.
- Flags: the four tap ramps are B sources of time in place of PWL sources. A PWL source makes
  every corner a breakpoint, 16 a cycle here, and ngspice cuts its step to a tenth after each.
  The 600 MHz deck at tt took 3204 time points in place of 5313 (run cicost_flags_test).
- Start: EN is a B source of time in the same way (Start bench run time, EN as a B source).
- The block decks that the model and loop benches run two at a time now report their own CPU
  seconds (line_cpu_s, detector_cpu_s, lf_cpu_s, pump_cpu_s), from wait4 on each ngspice.

## Loop: the model from the committed files

The loop bench ran the model bench's block benches at every corner, although the model bench
measures the same blocks at the same corner in the same CI run. At tt, ss_hot and ff_cold it now
reads the model bench's fit from tests/cases/model_params_CORNER.txt, and the model bench holds
those files to its own fit through the row model_params_case (Closed-loop bench, step 2, and
Real-number model and its bench, section Committed parameter files). The loop runs took 688,
657 and 772 CPU-s at tt, ss_hot and ff_cold (lp_loop_tt, lp_loop_ss_hot, lp_loop_ff_cold,
schematic) against 903, 862 and 975 (cutloop_C_after), 623 CPU-s in all or about 5 minutes
of the two-core run. Every figure of the transistor runs is the same, and agree_err_pct moved by
0.02 % at most. The comparison adds no simulation to the model bench. Its runs with the new row
(lp_model_params) gave the figures of cutmisc_model_C_after at every corner (lock_time 26 / 28 /
24, harmonic_lock 0, loop_bandwidth 0.0884 / 0.0561 / 0.0788, out_of_range 0) and took 334, 281
and 306 CPU-s against 283, 252 and 236, with the same decks, so we read that difference as load
on the machine.

## Model: the line table from the committed files

The model bench ran its line deck at every corner, and the fault cp_leg_band_bit reruns the
whole bench, so CI measured the line six times, three of them under a pump fault. At tt, ss_hot
and ff_cold the model bench now takes the line table and the input, buffer and divider delays
from tests/cases/model_line_CORNER.txt, and the new modelline bench runs the line deck once a
corner and holds the committed files to it through the row model_line_case (Real-number model
and its bench, section Line table from the committed files). Pinned to two cores, the model
bench took 133.0, 131.4 and 134.0 CPU-s at tt, ss_hot and ff_cold (ml_tt2, ml_ss_hot,
ml_ff_cold) against 334.2, 281.1 and 305.8 (lp_model_params), and the modelline bench 166.5,
116.8 and 178.4 in the same runs. With the fault rerun counted, the model part of CI comes to
about 1,260 CPU-s against 1,840, a saving of about 580 CPU-s or 5 minutes of the two-core run.
Every figure of the model bench is the same at every corner, and the fault still fails
lock_time at tt with 49 cycles (ml_fault_tt).

## pdcp: the line table

The pdcp bench's samples used to measure the line delay each, 21, 10 and 46 to 62 CPU-s a sample
at tt, ss_hot and ff_cold, to find their points. They now read the nominal line from a generated
table (tb/pdcp_line.toml, `make pdcp-line-table`), and the nominal run at each corner measures
the line and holds the table to it through the row pdcp_line_table (pdcp bench note, section Line
table). The points and their decks are unchanged, and they are now most of the bench's cost. A
sample took 40.2 CPU-s at tt (cutpdcp_after_tt) against 56.8, 26.7 at ss_hot
(cutpdcp_after_ss_hot) against 35.4, and 38.1 at ff_cold (cutpdcp_after_ff_cold) against 92.8. The three
corners with 20 samples each and their nominal runs came to 2302 CPU-s (2100 for the samples)
against 3699 for the samples alone before, with the machine busier than in those runs. That is
still more than twice the 1,000 CPU-s wanted, and what is left is the points' own transients at
the 8.3 ps step limit (pdcp bench note, section CPU time). Every row of the bench stayed met at
every corner: static_phase_error read -19.2 / +26.5, -30.4 / +22.8 and -13.4 / +25.6 ps (mean less and plus
3 sigma at tt, ss_hot and ff_cold).

A slow point at each corner (pdcp bench note, section Line table) then brought a sample to 41.6,
30.4 and 41.7 CPU-s at tt, ss_hot and ff_cold (cutpdcp2_tt, cutpdcp2_ss_hot, cutpdcp2_ff_cold),
and the three corners with their nominal runs to 2485 CPU-s.

## Taps: the line table

The taps samples no longer run a delay table. They read the band and the nominal run's two
measured steps from a generated table (tb/taps_line.toml, `make taps-line-table`), and the
measuring run finds where the sample's own line is at T and T plus and minus 40 ps between its
two steps, as before. The nominal run at each corner still measures its own table, and the row
taps_line_table fails when the committed table is stale (Tap error and cell sigma in CI, section
Line table). The three corners with 20 samples and their nominal runs took 300, 299 and 410 CPU-s
at tt, ss_hot and ff_cold, 1,009 in all (runs tt_taps_C_after20, schematic), against 479, 410 and
752 measured before (1,344 when scaled by time points). The new row has no samples, so signoff
now runs the nominal run at each corner as well, and it is counted in those figures. A sample takes 1,110, 1,026 and 1,237
time points against 1,675, 1,545 and 2,592. In the CI run's terms that is about 800 CPU-s in
place of 1,299. tap_error read 20.31, 24.23 and 18.59 ps against 21.0, 24.0 and 18.6, and
pbuf_delay_sigma 2.64, 2.92 and 2.10 ps against 2.69, 2.74 and 2.18, both still missed, because
every sample is now measured at the nominal run's steps rather than at those of its own table.
The supply bench reads the same table in place of its own delay table, with the same figures to
the last digit at tt and ss_hot (runs tt_supply_C_before and tt_supply_C_after), which saves
about 7 CPU-s a corner, less than the load moves a run.

## Figures before and after at tt

Model bench: every figure and fitted parameter is the same, except the precharge levels and time
constants in their sixth digit and the starting delays of the lock runs by 0.002 ps.

Flags bench: flag_errors 0 and the worst thresholds (long_threshold_t 1.14375 T,
short_threshold_t 0.85625 T) are the same. One sweep threshold moved by one step of the T/80
grid, the SHORT down sweep at 450 MHz from 0.86875 to 0.85625 T. That reading sits at the
flop's setup limit, where the time points near the REF edge decide it, and it stays inside the
0.8375 to 0.9125 T band that the row asks for.

Start bench: 0 bad starts of 167 before and after. The latest first DN moved from 2.710 to
2.718 ns.

At the other corners the changed flags and start benches were run once each: flags gave 0 flag
errors with worst thresholds of 1.14375 and 0.85625 T at ss_hot (88.8 CPU-s, cicost_flags_ss_hot_after) and
ff_cold (112.0 CPU-s, cicost_flags_ff_cold_after), and start gave 0 bad starts of 167 at ss_hot
with the latest first DN at 2.819 ns (163.0 CPU-s, cicost_start_ss_hot_after) and at ff_cold
with it at 2.631 ns (226.3 CPU-s, cicost_start_ff_cold_after).

Loop bench: the transistor run is the same deck with the same stimulus, and every figure that
it gives is the same to the last printed digit (locked 1, logic_lock_cycles 52, spe_ps 1.1465,
dj_pp_ps 0.0916, power_mw 5.628, tap_sys_err_ps 4.495, vctrl_v 0.5405, cycles_to_lock 19,
start_delay_ps 964.0). The model settles at the same VCTRL (model_vctrl_v 0.539574).
agree_err_pct moved from 4.19 to 4.18 % and model_nonlinearity_pct from 0.345 to 0.3455,
because the model's input and buffer delays are means over the line rows, now those of bands
00 and 01 alone: input_delay_ps went from 454 to 370 ps and buffer_delay_ps from 240 to 231 ps.
Both delays shift PH0 and FB alike, so the phase error and its step response hardly move. The
run took 1257 CPU-s against 1307, with 58 for the line in two bands (125 for four in the model
bench), 65 for the detector, 24 for the filter and 10 for the pump. The transistor run is about
1030 of it, and the difference of 50 CPU-s is less than the 85 that the decks account for,
because the other processes on the machine move a run's CPU time by a few percent.

At ss_hot the loop bench after the changes (one run, cicost_loop_ss_hot_after) searched from
band 00 and locked there, and gave the figures of the clean-clone CI run in the results table:
spe_ps -2.27, dj_pp_ps 0.27, power_mw 5.01, tap_sys_err_ps 8.22, vctrl_v 0.614, cycles_to_lock
11, start_delay_ps 1495 and agree_err_pct 11.50 (model_nonlinearity_pct 8.38). It took 1091
CPU-s, with 49 for the line in two bands, 59 for the detector, 20 for the filter and 10 for the
pump, against 2215 CPU-s for blocks and loop in the CI run on eight loaded cores. At ff_cold
(cicost_loop_ff_cold_after) the bench wrote band 01, the band of its own fit, and locked there
with the CI run's figures: spe_ps 4.31, dj_pp_ps 0.086, power_mw 7.68, tap_sys_err_ps 1.06,
vctrl_v 0.564, cycles_to_lock 23, start_delay_ps 899 and agree_err_pct 1.55. It took 1653 CPU-s,
with 50 for the line in two bands and 69 for the detector.

## Line benches

The taps and supply benches were cut only where a run now ends earlier and is otherwise the same,
because any other change to these runs moves their figures by the integration's own error, about
0.5 ps a sample in the taps bench (Tap error and cell sigma in CI, section Run time).

- Taps: the delay table run stops once the edge of its last step has left FB. Every figure of
  every sample is the same as before at every corner.
- Supply: the closed-loop periods start 15 ns after the release in place of 25 ns, which shortens
  the ripple run from 129 to 119 ns, and the delay table stops as in the taps bench. The row's
  figure and the open-loop figures are the same. The figures that read where the closed periods
  start moved, such as drift_ps at ss_hot from -0.62 to -1.24 ps (Supply ripple at the last tap).

The taps runs after the change ran with a heavier load on the machine than those before, so
their CPU seconds read higher although they hold fewer time points. The after column below is
the before run's CPU time scaled by the time points, with the measured figure beside it. The
supply runs before and after ran side by side, one on each of two cores.

| bench, corner | CPU-s before | CPU-s after | time points a run (a sample for taps) before / after |
|---|---|---|---|
| taps, tt, 20 samples | 386 | 377 (479 measured) | 1715 / 1675 |
| taps, ss_hot, 20 samples | 320 | 315 (410 measured) | 1572 / 1545 |
| taps, ff_cold, 20 samples | 676 | 652 (752 measured) | 2686 / 2592 |
| supply, tt | 379 | 360 | 18707 / 17346 |
| supply, ss_hot | 394 | 358 | 18473 / 17125 |
| supply, ff_cold | 388 | 362 | 19685 / 18271 |

Runs cutline_taps_C_before and cutline_taps_C_after, cutline_supply_C_before and
cutline_supply_C_after. Both benches stay well above the 700 and 450 CPU-s over three corners
that would leave room for the drawn line on two cores:

- Taps: the measuring run clocks five warm-up cycles, measures, steps VCTRL and measures four
  cycles later. With three warm-up cycles tap_error rose by up to 3.2 ps a sample at tt, so the
  cycles are needed. The samples' delay tables were dropped later (section Taps: the line table).
- Supply: the ripple run is limited by its T/200 step nearly everywhere (132 points a ns). The
  open-loop period needs its 14 ns of lead-in, and fewer closed-loop periods, or a start before
  15 ns, change the row's figure.
- Spacing, tuning and vwin: no cut of this kind worth more than about 2% was found. Their runs
  are mostly 8 ns settling gaps at their step limit and the clocked edges that the figures read.

## Model detector trials and start-up bench

The model bench now runs at each corner only the detector trials within 175 ps of that
corner's own blind time and ARM latency, 13 or 14 trials in place of 27 (Real-number model and
its bench, Run time). Pinned to one core with the other helpers' runs on the machine, the tt
bench took 294 CPU-s before and 283 after (runs cutmisc_model_tt_before and
cutmisc_model_tt_after), the detector deck 74.6 against 54.3 CPU-s. The unchanged line deck
took 148.8 and 155.8 CPU-s in the same two runs, so a single run's total moves by about 5 %
with the load. At ss_hot and ff_cold the detector deck took 44.7 and 49.0 CPU-s against 54.5 and 65.3 in run
lead_model, and the bench 252 and 236 (cutmisc_model_ss_hot_after, cutmisc_model_ff_cold_after). Every figure is the
same at all three corners (lock_time 26 / 28 / 24, harmonic_lock 0, loop_bandwidth 0.0884 /
0.0561 / 0.0788, out_of_range 0). The fault cp_leg_band_bit on the changed bench at tt gave
lock_time 49 cycles against 32, as before the change (run cutmisc_fault_cp_tt, on a copy of
the branch with the patch applied).

A bisection over the start-up bench's blind-time trials, one run a trial, was tried (runs
cutmisc_startup_C_final, 142.5 / 123.7 / 166.7 CPU-s at tt / ss_hot / ff_cold against 146.8 /
118.6 / 180.2 in cutmisc_startup_C_before). Each trial run starts from its own operating point,
so it saved 5 to 10 CPU-s a corner, within the spread that the load gives a run, and it could no
longer see a second change of outcome across the 300 ps. The bench keeps its 13 trials in one run.
The four band runs are most of the bench. Two clock
edges with PRE high in place of four (runs cutmisc_startup_C_after) took a third of their time
points away but no clear share of their CPU time, and moved the starting delays by up to 20 ps
at ss_hot, so the band runs are as before.

The line deck was tried with its clock, VCTRL and band bits as B sources of time (scratch run
cutmisc_scratch/b_tt, tt). It took 142 CPU-s against 123 and moved the delays by up to 31 ps and the divider delay
by 35 ps, because the steps cross the 50 ps clock edges unresolved, so the deck keeps its PWL
sources. A tighter period for each VCTRL step would save about 5 % of its time points. Most of
its points are the edges in flight (2,512 on rising and 3,222 on falling edges of 8,847 at tt)
and the 3 ns settling of each step (1,519), and the falling edges are read by no figure.

The start bench is unchanged. Its first DN comes 0.64 to 1.63 periods after EN at tt (1.69 at
ss_hot), on a sawtooth over EN's phase that jumps where EN meets FB's falling edge. A high time
fitted to each phase from that sawtooth would save about a fifth of the run, but the jump
moves with the corner and the detector, and a window that ends early would count a good start
as bad, so it was left for a later change.

## What was not cut, and why

The loop's transistor run is the same deck and stimulus as before. Its cycles are set by the
logic and the figures: reset, two CK4 cycles to leave it and the 8 CK4 cycles of precharge
(48 reference cycles), acquisition and the 8 good CK4 cycles that LOCK needs (52 at tt), the 64
held cycles behind the 4 after LOCK, and the 33-cycle step response. The run ends on the 36th
reference edge after the step, through a flop chain on the early reference, 2.1 to 2.2 cycles
after the last PH0 edge that the response reads (the chain of ten flops on CK4 ended it 36 to
40 cycles after the step, about 1.1 % more time points; loop bench note).

The maximum step does matter before LOCK. The first 30 ns of the tt deck (reset and precharge)
took 71 CPU-s and 4402 time points at T/200 against 55 CPU-s and 3299 points (714 rejected) at
T/50 (run cicost_step_test). ngspice keeps the maximum step of its tran card for the whole run,
and no way was found to apply T/200 only from LOCK on. Events on XSPICE nodes that drive no
analog node put no time points into the analog solution, and in a small test a 20 GHz sine on
an isolated capacitor, switched on at a set time, gave a median step of 6.6 ps with a quarter
of the points rejected, which costs more than T/200 itself.

At ss_hot the search keeps band 00, so a forced start there would only add the register write
and a second precharge (about 10 cycles). ss_hot stays searched, and ff_cold stays forced.

The model bench's line deck is half of it, and each of its 36 steps is read by a model figure.
The start bench's EN steps over one period in 10 ps are its row's definition, and a restart
needs its two periods with EN high (the first DN comes up to 1.8 periods after EN) and its
three quarters of a period low.

## Loop bench with trtol kept at 7

ngspice drops trtol from 7 to 1 in a circuit with XSPICE devices, and the loop deck has the
logic, its bridges and the flop chains, so the edges asked for about 180 steps a cycle at any
maximum step. The deck now sets `xtrtol=7` and bounds the step at T/100, and the transistor
run takes about 125 points a cycle in place of 243 at tt (Closed-loop bench, CPU time). Its
cycles, stimulus and block benches are the same.

| corner | before | after |
|---|---|---|
| tt | 1133 (lead_loop_tt) | 903 (cutloop_tt_after) |
| ss_hot | 1091 (cicost_loop_ss_hot_after) | 862 (cutloop_ss_hot_after) |
| ff_cold | 1653 (cicost_loop_ff_cold_after) | 975 (cutloop_ff_cold_after) |
| sum | 3877 | 2740 |

The ss_hot and ff_cold runs before were made before the acquire window. Every row stays met,
and the Closed-loop bench note lists every figure before and after. The block benches of the
runs after took about a quarter more CPU than the same decks before, because the machine was
more loaded, so the transistor run alone fell by about a quarter at tt and ss_hot and by
nearly a half at ff_cold.

## Estimate for CI on two cores

The CI run's benches printed 11,565 CPU-s on eight loaded cores, and its fault reruns add
about 950 (the model bench three times) and 170 (div4 three times). On two cores with two jobs
at a time a run costs less CPU than there, by a factor that runs from 0.49 (the loop at
ss_hot) to 0.93 (startup at tt) in the runs of this note. Taking the runs of this note where
there are some, and 0.86 of the CI run's figure elsewhere:

| part | CPU-s on two cores |
|---|---|
| loop: 1257, 1091 and 1653 measured | 4000 |
| model, three corners of about 240 with the shorter detector trials, and the same again for its fault | 1440 |
| start: 199, 163 and 226 measured | 590 |
| startup: 147, 119 and 180 measured (cutmisc_startup_C_before) | 446 |
| flags: 95, 89 and 112 measured | 300 |
| div4: 44 at tt (cicost_div4_tt_check), three corners and the same again for its fault | 270 |
| taps, pdcp, spacing, supply, tuning, logic and reset: 0.86 of 3,800 | 3270 |
| sum | 10400 |

That is 87 minutes of sign-off on two cores. The netlists, the layout, pytest and dline.toml's
DRC, LVS, extraction and three delay runs add a few minutes, so .ci/run on two cores should
take about 92 minutes, under CI's 120.

Most of it is still the loop, about 4,000 CPU-s for its three corners, then the model bench
and its fault (1,500) and start, startup and flags together (about 1,360). The loop's transistor
run is about 1,030 CPU-s at tt and is the same deck as before, and the cycles that the logic and
the figures set leave no large cut (see above).

The drawn line leaves little room. A loop run at tt with the extracted line took 2,404 CPU-s
against 1,592 on the schematic (design review, third round, case T7), about half again, and the
line benches (taps, spacing, supply and tuning, 2,478 CPU-s in the CI run) will grow by a
similar share. On two cores that is about 1,800 CPU-s more for the loop and 1,100 more for the
line benches, some 24 minutes, which takes .ci/run to about 116 minutes with no noise bench or
OpenROAD flow yet. A loop corner on the drawn line would take about 30 minutes at tt and 40 at
ff_cold. Where a corner passes 30 minutes, the specification allows two runs
in its place (the settling run with behavioural oscillator and dividers, and ten reference
cycles on transistors started in lock), and that is the one cut large enough to make room. No
scratch loop run on the extracted line was made for this note.

## Room for the drawn line

We ran the loop at tt and two taps samples at tt with the extracted line of signoff/dline.toml
(`signoff extract signoff/dline.toml dline`, 872 MOS and the wiring capacitors) in place of
spice/dline.spice, in a scratch copy of the tree at T/200 before the loop's step change (runs
xline_loop_tt and xline_taps_tt, extracted line, the rest schematic).

| run | schematic line | extracted line | ratio |
|---|---|---|---|
| loop, tt | 1133 CPU-s (lead_loop_tt) | 2173 CPU-s | 1.9 |
| taps, one sample at tt | about 20 CPU-s (taps_final_taps_tt) | 53 and 55 CPU-s | 2.7 |

The extracted loop at tt locked in band 00 with every loop row met (spe_ps 0.96, dj_pp_ps 0.21,
agree_err_pct 3.39, power 6.02 mW) but its largest tap spacing error from T/8 was 18.95 ps,
which is the even-odd offset between the two chains that the line's buffers read. With these
ratios the drawn line adds about 2,300 CPU-s to the loop's three corners, 1,900 to the taps
samples and more to tuning, spacing, supply, flags, start and startup, which all simulate the
line. Two cores cannot hold that inside 90 minutes on top of today's benches, so the drawn line
will need the loop's two-run form at the corners where it passes 30 minutes, and cheaper line
benches.

## The two-core run

`taskset -c 0,1 bash .ci/run` on a clean clone of 5822226, with all the cuts above, passed (both
configurations SIGNOFF OPEN, only listed items open) in 5,822 s, 97.0 minutes, against the 90
that we aim for. `make test` took 5,821 s of it, and the sign-off of hundel.toml 5,158 s for its
rows and 578 s for its three faults. Every bench there simulates the schematic, except dline.toml's
delay deck (extracted line) and the model and logic benches (model). The benches printed 11,226 CPU-s:

| bench | CPU-s, three corners, samples and fault reruns |
|---|---|
| pdcp | 2477 |
| loop | 2062 |
| model (with the cp_leg_band_bit rerun) | 1500 |
| taps | 1299 |
| supply | 1070 |
| start | 670 |
| startup | 566 |
| spacing | 347 |
| flags | 338 |
| div4 (with the div4_feedback rerun) | 324 |
| tuning | 233 |
| vwin | 161 |
| logic (with the logic_lock_count rerun) | 90 |
| delay (dline.toml, extracted line) | 89 |

So about 4,000 CPU-s must still come out before the drawn line, which adds about as much again.
The largest items left are the pdcp points' own transients, the loop's 200 cycles, the model
bench counted twice and the taps samples' delay tables.

## The second two-core run

With the loop and model benches on the committed parameter files, the modelline bench and the
taps samples on their line table, `taskset -c 0,1 bash .ci/run` on a clean clone of d97a228 (with
../shared beside it and an empty HOME) exited 0 in 5,906 s, 98.4 minutes. Both configurations
ended SIGNOFF OPEN with only listed items open, and the three faults of hundel.toml were caught
in 289 s. The sign-off of hundel.toml took 5,523 s for its rows. Every bench simulates the
schematic, except dline.toml's delay deck (extracted line) and the model and logic benches
(model). The benches printed 11,566 CPU-s:

| bench | first run (5822226) | second run (d97a228) |
|---|---|---|
| pdcp | 2477 | 3418 |
| loop | 2062 | 2532 |
| model (with the cp_leg_band_bit rerun) | 1500 | 652 |
| modelline | | 347 |
| taps | 1299 | 981 |
| supply | 1070 | 1016 |
| start | 670 | 602 |
| startup | 566 | 517 |
| spacing | 347 | 289 |
| flags | 338 | 325 |
| div4 (with the div4_feedback rerun) | 324 | 298 |
| tuning | 233 | 250 |
| vwin | 161 | 157 |
| logic (with the logic_lock_count rerun) | 90 | 86 |
| delay (dline.toml, extracted line) | 89 | 96 |
| sum | 11226 | 11566 |

The model bench and its fault rerun fell from 1,500 to 999 CPU-s with modelline, and taps from
1,299 to 981, as the single-bench runs said. The pdcp bench is the same code in both runs and
took 38% more, and the loop took 859, 821 and 852 CPU-s at tt, ss_hot and ff_cold against 688,
657 and 772 for the same decks in runs lp_loop_C. Both ran in the first hour of the run. For
about its first quarter hour a six-job sign-off of the same tree ran on four other cores of
the machine, and a few minutes later nominal taps and pdcp runs ran on two others. The pdcp
samples that ran beside them took 50 to 87 CPU-s, and those in between 38 to 44, so part of
that rise is load on the machine, and we have no run that tells how much. With pdcp and the loop at the CPU seconds of their single-bench runs (2,485 in cutpdcp2_C,
2,117 in lp_loop_C) the benches would have printed about 10,200 CPU-s, which at this run's
0.51 s of wall time a CPU-second puts .ci/run near 87 minutes. That is an estimate, not a run,
and it leaves no margin.

So .ci/run is still over 90 minutes on two cores, and there is no room for the drawn line. The
two largest items are the pdcp points' transients at their 8.3 ps step limit (pdcp bench note,
section CPU time, where one process for all points, a cheaper operating point and B-source taps
each saved under 10%) and the loop's 200 or so cycles, which the logic's sequence and the rows'
64 held cycles set.

## The third two-core run

With the pdcp points picked on the acquire trips (eight, five and eight points a sample at tt,
ss_hot and ff_cold), the closed-loop supply bench, the vwin drift rows and the small cuts of the
last round (pdcp, loop, flags, startup, spacing, modelline and vwin runs stopped after their last
reading, each with the same figures; the bench notes give their side-by-side runs), `taskset -c
0,1 bash .ci/run` on a clean clone of 4fcb44a (with ../shared beside it and an empty HOME) exited
0 in 6,593 s, 109.9 minutes. Both configurations ended SIGNOFF OPEN with only listed items open,
and the three faults of hundel.toml were caught in 377 s. The sign-off of hundel.toml took
6,130 s for its rows. Beside it ran one single-threaded ngspice process on another core for
the whole run (decks of one phase buffer and a few line cells), and for a few minutes a Python
script that wrote bench decks on two other cores; nothing else ran on the machine. Every bench
simulates the schematic, except dline.toml's delay deck (extracted line) and the model and logic
benches (model). The benches printed 12,880 CPU-s:

| bench | second run (d97a228) | third run (4fcb44a) |
|---|---|---|
| pdcp | 3418 | 3818 |
| loop | 2532 | 2411 |
| supply | 1016 | 1172 |
| taps | 981 | 1030 |
| start | 602 | 776 |
| model (with the cp_leg_band_bit rerun) | 652 | 753 |
| startup | 517 | 562 |
| modelline | 347 | 481 |
| spacing | 289 | 414 |
| flags | 325 | 397 |
| tuning | 250 | 328 |
| div4 (with the div4_feedback rerun) | 298 | 324 |
| vwin | 157 | 249 |
| logic (with the logic_lock_count rerun) | 86 | 97 |
| delay (dline.toml, extracted line) | 96 | 67 |
| sum | 11566 | 12880 |

The pdcp samples took 66.7, 46.2 and 63.1 CPU-s on average at tt, ss_hot and ff_cold. Part of
the rise is new work: the pdcp points of the acquire window (3,388 CPU-s in run u7_pdcp_C against
2,829 before them), the supply bench's calibration run and locked ACQ pattern, and the vwin
bench's drift runs. The rest is not: spacing, modelline, flags and start run the same decks as
in the second run, or shorter ones, and took 20 to 43% more. Side-by-side runs of the same deck
on this machine differed by up to 30% during the last round (start-up bench 194 to 259 CPU-s at
tt, flags 117 to 195), so one clean-clone run gives the figure of that run only, and the CPU
seconds of single benches run at other times cannot be added up into a CI estimate.

At this run's 0.51 s of wall time a CPU-second, 90 minutes hold about 10,300 CPU-s of benches,
which is the budget of 10,000 with room for pytest and the builds. The run is about 2,900 CPU-s
over, before the drawn line (about 4,000 CPU-s more on its extraction with every finger a device
of its own, runs xline_loop_tt and xline_taps_tt, and about half of that with the fingers merged,
design review, fourth round, U5), the logic's flow and the noise bench. The small cuts are spent:
each bench of the last round saved 1 to 5% of its time points at most without moving a figure.
What is left is set by the benches' coverage: 20 samples of eight pdcp points of three cycles at
an 8.3 ps step limit, about 200 reference cycles of the whole IP a loop corner, 167 restarts a
start corner. The pdcp step limit guards the circuit's own solution, not only the bench's reading
of the saved waveforms: with an in-circuit charge integrator the figures still moved by 3 to 4 ps
at a 16.7 ps limit (run e1_scratch, pdcp bench note, section Coarser limits move the circuit, not
the reading), so a coarser limit is no cut either.
