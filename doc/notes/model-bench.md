# Real-number model and its bench

model/hundel_model.sv is the loop's analog IP in real numbers, for Verilator (`--binary
--timing`). Every rising and falling CKIN edge walks down the ten cells on its own process,
and each cell takes one eighth of the line delay that the line table gives for the band and
the control voltage at the moment the edge reaches it. The pump, C1, R2, C2, the VBP pole of
rbias and the precharge path are integrated on a 5 ps step, so a correction that lands while
an edge is in the line reaches only its later cells. Every change of UP, DN or PRE also ends a
step, so a pump pulse is integrated from its own edges and not from the step grid. The testbenches read `real vctrl`
(volts) hierarchically.

| block | model | parameters |
|---|---|---|
| ckin, dcell, pbuf | input delay, then ten cells, each tap through one buffer delay to PH0 to PH7, FB and tap 9 | `input_delay_ps`, `line_delay_ps_bB_NN` at `line_vctrl_v_NN`, `buffer_delay_ps` |
| rbias | one pole from VCTRL to the control that the cells see | `bias_pole_mhz_NN` at `bias_vctrl_v_NN` |
| scpd | REF and FB flops with start control, reset overlap, blind time, LONG and SHORT flops | `detector_clock_ps`, `detector_overlap_ps`, `detector_blind_ps`, `detector_arm_ps`, `long_setup_ps`, `short_setup_ps` |
| cp | source and sink current against VCP for each band, and stray charge at each reset | `pump_source_ua_bB_NN`, `pump_sink_ua_bB_NN` at `pump_vcp_v_NN`, `stray_charge_fc_bB` |
| lf | C1, R2, C2, and PRE pulling both nodes to each band's level with its own time constant | `c1_pf`, `r2_ohm`, `c2_pf`, `pre_level_v_bB`, `pre_tau_ns_bB` |
| vwin | VLO and VHI from VCTRL at each CK4 rising edge, one flag delay later | `vlo_trip_v`, `vhi_trip_v`, `vwin_delay_ps` |
| div4 | CK4 rises on every second CKIN edge and falls on the fourth | `div4_delay_ps` |

The detector follows the transistor cell. The first FB edge after EN sets ARM and DN, and the
REF flop is released `detector_arm_ps` later. UP and DN rise `detector_clock_ps` after their
edges. The edge that completes a pair clears both `detector_clock_ps + detector_overlap_ps`
later, and both flops ignore edges until `detector_blind_ps` after it. LONG is PH7 low at REF
and SHORT is tap 9 high at REF, each seen through its flop's setup, so LONG also sets for
lines under 4T/7.

The parameter file is plain text, one `name value` a line, `#` for comments. The model reads
it at time zero from `+params=PATH` and stops with `$fatal` on a missing file, a missing name
or a line it cannot read. `+vctrl_init=V` starts both filter nodes at V, and `+armed` starts
the detector armed.

## Block benches

tb/model.py runs five decks at the signoff corner, two at a time, and fits the parameters.
At tt, ss_hot and ff_cold the line deck runs in the modelline bench instead (section Line
table from the committed files).

| deck | blocks | what is measured |
|---|---|---|
| vwin trips (tb/vwin_trips.py, ramp 0.38 to 0.82 V at 5 mV a CK4 cycle) | vwin | trips and the CK to flag delay |
| tb/model_line.cir | ckin, dline, rbias, pbuf, div4, cp as IB load | FB - PH0 for each band at VDD, 0.85 V, then 0.75 V down to 50 mV below VLO in 50 mV steps, one clock cycle a step (half the band's period from 0.55 V up); CKIN to PH0, T8 to FB, CKIN to CK4 |
| tb/model_pump.cir | cp, rbias | source and sink current with VCP = VCTRL swept from 0.3 V to VDD; net charge of equal 0.4 ns UP and DN pulses at 600 MHz |
| tb/model_detector.cir | scpd, four pbufs, cp as load | trials in one transient: locked pairs, FB after REF for the blind time, REF after the arming FB for the ARM latency, PH7 and tap 9 moved across REF for the flag setups |
| tb/model_filter.cir | lf, rbias, dline | V(VCP) and V(VCTRL) for 1 A into VCP (C1, R2, C2 at 50 MHz), VBP over VCTRL from 1 MHz to 10 GHz at three points, precharge from 50 mV below VLO |

Nothing is carried between runs or corners, except the line deck's parameters at tt, ss_hot
and ff_cold (next section). The fitted file is written to the run folder as model_params.txt,
the line deck's parameters to full precision as model_line.txt, and `--write-case PATH` writes
the fitted file elsewhere.

## Committed parameter files

tests/cases/model_params_CORNER.txt holds the bench's fit at tt, ss_hot and ff_cold. The logic
bench runs its cases on them, and the loop bench takes its model from them in place of
measuring the blocks again. At those three corners the bench reads its own model_params.txt
back as printed and compares every parameter that it derives itself (all but the line deck's)
with the committed file. It prints the largest
change, with its sign, as params_case_change_pct, and the row model_params_case holds it within
0.01 %. A parameter is compared with its committed value, or with a hundredth of the largest
value of its group (the same name over bands and points) where that is larger. This keeps a
pump current of 0 uA at the rail, or a stray charge of 0.005 fC, from turning a tiny absolute
change into a large share. A fit with other parameter names than the file fails the bench, and
so does a missing file at one of the three corners. At the crossings no file is compared.

ngspice gives the same result for the same netlist and corner, so an unchanged design reads
exactly 0. The commands of `make model-params` (run lp_model_params, schematic) read 0 at all
three corners against files written by earlier runs (tt and ss_hot by lead_model, ff_cold by
cutmisc_model_ff_cold_after), and wrote the same files byte for byte.
A change to a cell moves many parameters by far more than 0.01 %. The fault cp_leg_band_bit at
tt, on a copy with the patch applied and the netlists rebuilt (run lp_fault_cp_tt, schematic),
gave lock_time 49 cycles as before and moved 246 of the 419 parameters by more than 0.01 %. The
row read 272.5 %, from stray_charge_fc_b1 (-0.0079 fC committed, 0.0136 fC with the fault), and
the pump currents of band 11 nearly doubled.

## Line table from the committed files

At tt, ss_hot and ff_cold the model bench does not run the line deck. It takes the line table
(`line_points`, `line_vctrl_v_NN`, `line_delay_ps_bB_NN`) and the input, buffer and divider
delays from tests/cases/model_line_CORNER.txt, which holds them to full precision, and prints
line_from_case = 1. fmin and fmax are still worked out from that table and the bench's own vwin
trips. model_params_CORNER.txt prints every value to six digits, and a line table rounded that
far moved beta_min at tt from 0.0704436 to 0.0704431 (run ml_tt), because beta reads the
slope between table points. With the full-precision file every figure is the one that a line
deck of its own gives. The two files must agree to the six digits of model_params_CORNER.txt,
and a missing, garbled or disagreeing file fails the bench. model_params_case then compares only
the parameters that the bench derives itself, fmin and fmax among them.

The modelline bench (`tb/model.py --line`) runs exactly the model bench's line deck at those
three corners. Its lowest step is 50 mV below the committed `vlo_trip_v`, which model_params_case
holds to the model bench's own vwin run, so it needs no vwin run of its own. It compares its
table and delays with model_line_CORNER.txt, and again as printed with model_params_CORNER.txt,
and prints the larger change as line_case_change_pct, which the row model_line_case holds within
0.01 %. An unchanged line reads exactly 0. At any other corner the model bench runs the line deck
as before, and the modelline bench fails for want of a file.

`make model-params` runs the bench at the three corners, one at a time, with MODEL_MEASURE_LINE=1
so that it runs the line deck as well, into build/model_params (MODEL_PARAMS_RUNS). `tb/model.py
--cases RUNS` then copies each corner's model_params.txt and model_line.txt into tests/cases with
the bench's own first line. It writes nothing if any corner's run did not finish or took its line
from the committed file. Run it after a change to a cell, then run the logic bench on the new files.
The model_line_CORNER.txt files now committed were written by the same code from the line deck
output of run lp_model_params, the run whose fit the parameter files hold, and the modelline runs
below gave them back digit for digit. The model bench with MODEL_MEASURE_LINE=1 at tt (run
ml_measure_tt, 250.9 CPU-s) read 0 against the whole file, and `collect_cases` on that run wrote
model_params_tt.txt and model_line_tt.txt byte for byte as committed. The whole `make
model-params` was not run at ss_hot and ff_cold with this change.

## Model runs and figures

| figure | runs |
|---|---|
| lock_cycles | 300, 375, 450, 525 and 600 MHz, eight release phases (T/8 apart), band chosen as the fastest whose window holds the frequency; PRE for the logic's 8 CK4 cycles (32 reference cycles), then 128 cycles; cycles from release until the error stays within 1% of T of its final mean |
| harmonic_locks | the same frequencies and phases in every band whose delay at VDD is under one period, released from the precharge level; a run counts unless its last 32 cycles hold exactly one period at a settled error, or hold VLO (the search then moves to the next band) |
| vdd_start_runs, vdd_start_unlocked | the same bands, frequencies and phases started from VCTRL = VDD with EN high, which no release can give; reported apart |
| beta_min, beta_max | Icp dtau/dV / (C1 + C2) from the model's own tables at every lock point of the bandwidth runs |
| bw_ratio | a 2% reference step from lock at five VCTRL points across the window in each band and at the five frequencies, the error fitted to the loop equation with a next-edge share a and a spread ratio r, then the -3 dB point of the fitted loop |
| unflagged_out_of_range | hundel_ctrl and the model (model/hundel_model_tb.sv with +search) at 0.95 fmin, 1.05 fmax, and 250 and 700 MHz where outside; a search that has not raised FAIL in 4000 cycles counts |

Edges are paired by index, because each rising CKIN edge launches exactly one PH0 and one FB
edge in the model. A line that holds two periods is counted as two.

## Phase step for the loop bench

`model.phase_step(model, frequency_mhz, band, vctrl, step_ps, cycles=32)` runs the model from
VCTRL = vctrl with EN high and the detector armed, lets it settle for 48 cycles, moves every
later reference edge by step_ps, and returns e[n] = t(FB, n) - t(PH0, n + 1) from the cycle of
the late edge on, with the settled error taken off. `model` is a `model.Model(folder, params)`
after `build()`.

## Results

Each column is the model bench at that corner in the clean-clone CI run of the stronger pump
legs with lf's upper precharge tap for bands 01 to 11 (schematic blocks, the model fitted in the
same run, with the logic's PRE of 8 CK4 cycles). Runs of the same bench on the same cells wrote
tests/cases/model_params_CORNER.txt, and those files are the same byte for byte as the CI run's.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock range between vwin's trips (MHz) | 149.5 to 1035.6 | 85.8 to 665.9 | 240.4 to 1513.2 |
| C1, C2 (pF), R2 (ohm) | 1.135, 1.955, 283 | 1.323, 1.856, 317 | 0.945, 2.055, 253 |
| precharge level (V), time constant (ns), band 00 | 0.710, 4.52 | 0.663, 5.79 | 0.744, 3.46 |
| precharge level (V), time constant (ns), bands 01 to 11 | 0.789, 4.40 | 0.738, 5.70 | 0.828, 3.36 |
| reset overlap, blind time, ARM latency (ps) | 197, 477, 332 | 276, 680, 520 | 145, 369, 276 |
| lock_cycles (worst frequency) | 23 (450 MHz) | 20 (375 MHz) | 22 (300 MHz) |
| 600 MHz: cycles (worst phase), band, start delay | 22, 00, 959 ps | 7, 00, 1490 ps | 20, 01, 890 ps |
| harmonic_locks of runs from release | 0 of 144 | 0 of 104 | 0 of 160 (8 VLO steps) |
| starts at VDD that do not lock (VHI held) | 0 of 144 (0) | 0 of 104 (0) | 8 of 160 (0) |
| bw_ratio | 0.088 | 0.056 | 0.079 |
| beta_min, beta_max | 0.071, 0.245 | 0.079, 0.166 | 0.065, 0.238 |
| unflagged_out_of_range | 0 | 0 | 0 |
| cpu_s | 452 | 406 | 374 |

With the detector's shorter blind time, bands 01, 10 and 11 at ss_hot started over one period
plus the blind time from band 00's precharge level at 600, 375 and 300 MHz, and settled at two
periods (see the note on the harmonic runs). Bands 01 to 11 now start from lf's upper tap, about
80 mV higher, and no run settles at two periods. The same blind time lets every start at VDD in
band 00 lock at tt and ss_hot; with the kit flops 40 and 16 of them were held at VHI. The ff_cold
VLO steps are band 00 at 300 MHz, whose longest delay is under 4T/7, so VCTRL runs to the bottom
of the window and the search moves on to band 01.

## Run time

The bench took about 1180 CPU-s at tt with every other bench running beside it. Four
changes bring it down without dropping a case:

- The model steps its filter every 5 ps instead of every 1 ps, and also at each UP, DN and PRE
  edge. A run at 300 MHz takes 0.15 s against 0.67 s, and phase errors agree with the 1 ps
  model within 2.5 ps over whole runs and within 0.2 ps on a phase step.
- The logic's searches run on the model's own testbench (with +search), so the bench builds
  one Verilator binary (about 30 CPU-s) in place of two.
- The line deck gives the steps from 0.55 V up half the band's period (the line is under
  half its longest delay there), which cuts its simulated time by 31% and its time points by
  19%. Its time points are set by the edges in flight, not by the quiet time.
- The detector deck runs at a 50 ps time step in place of 25 ps (9910 points against 14590),
  the vwin ramp covers 0.38 to 0.82 V at 5 mV a cycle in place of 0.3 to 0.9 V at 4 mV, and
  the precharge transient is 80 ns at 50 ps in place of 150 ns at 20 ps.

The 50 ps step moved the tt ARM latency from 375 to 379 ps and the LONG setup from 31 to 13 ps
(one 20 ps trial), and the blind time by under 1 ps.

The tt run of the results table, with six to seven other ngspice processes on the eight
cores, took 495 CPU-s: about 28 for vwin, 224 for the line, 150 for the detector, under 30 for
the filter and pump, and 45 for the Verilator build, the 348 model runs and the searches (read
from the process times). The line and detector decks are now most of the bench.

The detector's blind-time trials now run from 0.25 to 0.95 ns and its ARM trials from 0.15 to
0.70 ns (0.2 to 1.2 and 0.15 to 0.85 before), and the precharge transient is 50 ns, over eight
of the slowest precharge time constants (5.8 ns at ss_hot). Each threshold is read from the two
trials either side of it, so the dropped trials, all 200 ps or more past the slowest corner's
threshold, changed no figure. The bench prints each deck's CPU seconds (line_cpu_s,
detector_cpu_s, lf_cpu_s, pump_cpu_s), taken from the ngspice process alone. At tt, alone on
two pinned cores, the bench took 264 CPU-s before and 248 after (runs cicost_model_tt_before
and cicost_model_tt_after, schematic): 125 for the line,
59 for the detector, 23 for the filter, 9 for the pump and about 32 for vwin, Verilator and the
model runs. Every printed figure and fitted parameter is the same except the precharge levels
and time constants in their sixth digit and the starting delays of the lock runs by 0.002 ps.
The detector deck alone at ss_hot and ff_cold with the shorter trials (run
cicost_detector_corners) gave the blind time, ARM latency and flag setups of
tests/cases/model_params_ss_hot.txt and model_params_ff_cold.txt to 0.002 ps.

Each corner now runs only the trials of those two grids within 175 ps of its own blind time and
ARM latency (369 / 477 / 680 ps and 276 / 332 / 520 ps at ff_cold / tt / ss_hot), six or seven
blind-time and seven ARM trials in place of 15 and 12. The trials either side of every threshold
are the same, so every figure of the bench is the same at every corner (runs
cutmisc_model_C_after, schematic). The only fitted parameter that moved is the
ARM latency at ff_cold, 276.248 in place of 276.245 ps, from the time steps of the trials
before it, and tests/cases/model_params_ff_cold.txt now holds that run's parameters. A corner
without expected thresholds, such as a crossing, runs the whole grids.

The line deck is now half of the bench. Its cost is the edges in flight, 200 ns of the 476 ns
simulated at tt, and every one of its 36 steps is read by a figure: the precharge levels of
bands 01 to 11 lie between the 0.75 and 0.85 V steps, and the step below VLO is the only one
under the trip at tt. A clock pulse of 0.5 ns a band in place of half the step's period, so
that the falling edge follows the measured one through the line, lost edges in the slow bands
and was dropped.

The line deck now runs once a corner in CI, in the modelline bench, rather than in the model
bench and again in its fault rerun (section Line table from the committed files). Pinned to two
cores, one bench at a time, the model bench took 133.0, 131.4 and 134.0 CPU-s at tt, ss_hot and
ff_cold (runs ml_tt2, ml_ss_hot, ml_ff_cold, schematic) against 334.2, 281.1 and 305.8 with the
line deck (lp_model_params, whose line deck took 187.3, 151.6 and 161.5). The modelline bench
took 166.5, 116.8 and 178.4 CPU-s in the same runs, and 130.8 at tt in run ml_tt, so the same
deck moves by a quarter with the load on the machine. Every printed figure of the model bench
is the one of lp_model_params at every corner (lock_time 26 / 28 / 24, harmonic_lock 0,
loop_bandwidth 0.0884 / 0.0561 / 0.0788, out_of_range 0), and its model_params.txt and
model_runs.txt are the same byte for byte. model_params_case and model_line_case read 0 at all
three corners.

The modelline bench's run now ends 18 ns after the clock edge of its last step, band 11 at the
lowest level, once that step's rising edge has left FB. It used to run on to the end of the
step's 24 ns period and 14.4 ns of quiet after it. The last rising edge reaches FB 13.0 ns after
its clock edge at tt and 15.9 ns after it at ss_hot, and nothing after it is read. Up to the new
end the run is what it was, so every figure is the same and line_case_change_pct reads 0 at all
three corners. The model bench's own line deck (with MODEL_MEASURE_LINE=1, or at a corner
without committed files) still runs to the old end. Pinned to one core each, side by side with
the unchanged tree (runs cpucut_c4_modelline_C_base and cpucut_c4_modelline_C_after, schematic):

| corner | CPU-s before / after | time points before / after |
|---|---|---|
| tt | 150.7 / 149.4 | 8847 / 8614 |
| ss_hot | 251.2 / 241.4 | 7966 / 7731 |
| ff_cold | 229.5 / 216.7 | 8289 / 8076 |

The cut is 3% of the points. The CPU times, with the rest of the machine busy, moved by more
than that.

## Pump fault

The [[fault]] cp_leg_band_bit (tests/faults/cp_leg_band_bit.patch) wires the gate of leg B's
band switch in cp to B1 instead of the decoded enable enb. The pump then gives 9, 3, 4 and 6
units in bands 00 to 11 against 12, 6, 4 and 3. Each figure below is one `signoff sim
signoff/hundel.toml model --corner CORNER` run on a copy with the patch applied and the
netlists rebuilt, against the product run of the results table.

| corner | lock_cycles, fault | lock_cycles, product | bw_ratio, fault | bw_ratio, product |
|---|---|---|---|---|
| tt | 56 (450 MHz, band 01) | 27 | 0.055 | 0.075 |
| ss_hot | 36 (375 MHz, band 00) | 26 | 0.025 | 0.048 |
| ff_cold | 55 (600 MHz, band 01) | 28 | 0.117 | 0.059 |

lock_time (at most 32 cycles) fails at every corner with the fault and holds without it. At
ff_cold loop_bandwidth fails as well, from the doubled current in band 11.

With the line table taken from the committed files, the fault at tt still fails lock_time with
49 cycles (450 MHz), loop_bandwidth 0.0633 and model_params_case 272.5 %, the figures of run
lp_fault_cp_tt, which ran the line deck on the faulted copy (run ml_fault_tt, on a copy of the
tree with the patch applied and the netlists rebuilt, schematic, 139.2 CPU-s). The fault moves
no printed figure through the line deck, so its rerun need not measure the line.

The table above is from an earlier pump and detector. In the second two-core CI run (clean clone
of d97a228, model bench on the committed line table, schematic) the fault's rerun read
lock_cycles 49 / 59 / 45 and bw_ratio 0.063 / 0.035 / 0.154 at tt / ss_hot / ff_cold, against
26 / 28 / 24 and 0.088 / 0.056 / 0.079 without it, so lock_time fails at every corner and
loop_bandwidth at ff_cold.

## Loop gain below the plan

beta from the model's tables runs from 0.06 to 0.22 against the 0.15 to 0.33 of the plan.
The filter bench puts C2 at 1.6 to 1.8 pF, not the 0.26 pF of the MIM alone, because VCTRL
drives the gates of every starving NMOS through R1 of rbias, and at 50 MHz that load is part
of C2. The pump was sized for C1 + C2 of 1.92 pF and sees 2.87 pF at tt. The low end sits at
the top of the window in bands 01 to 11, where the line's gain is lowest. The bandwidth row
holds (0.05 to 0.085 of the reference), but lock time grows where beta is low. The fix
belongs to the pump's band fractions or C1, and is not made here.
