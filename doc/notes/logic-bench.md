# Logic bench

The logic bench closes the loop of hundel_ctrl around the real-number model in Verilator
(`verilator --binary --timing`). tb/logic.py builds tb/logic_tb.sv with the model and the
RTL once into the run folder, then runs one simulation for each case with the parameter
file of the corner (`+params=tests/cases/model_params_CORNER.txt`). The frequencies of the
cases come from that file. The lowest frequency of band b is the line's delay at the
bottom of the acquire window (`vlo_acq_v`) read as one period, and `fmin_mhz`, `fmax_mhz` and
the longest of the `pre_tau_ns_bB` are used as they stand. The model's vwin reads the keep
trips (`vlo_trip_v`, `vhi_trip_v`) with ACQ low and the acquire trips (`vlo_acq_v`,
`vhi_acq_v`) with ACQ high. The committed files carry vwin's measured acquire trips (model bench
runs lead_model at each corner, schematic).

## Cases

Every case below runs at the tt, ss_hot and ff_cold parameters.

| Case | Reference | Expected |
|---|---|---|
| start_300, start_450, start_600 | fixed | LOCK, then 256 cycles held |
| bandB_x1.02, x1.07, x1.13 | 1.02, 1.07 and 1.13 times the lowest frequency of band B | LOCK, then 256 cycles held |
| below_range, above_range | 0.95 fmin, 1.05 fmax | FAIL, and LOCK never |
| outside_250, outside_700 | only where 250 or 700 MHz is outside fmin to fmax | FAIL, and LOCK never |
| step_300_600, step_600_300 | a step while locked | LOCK again 1200 cycles after the step, then held |
| sweep_300_600 | 300 to 600 to 300 MHz in 2% steps of 64 cycles | LOCK at 300 MHz at the end |
| harmonic_bandB | two periods of band B at mid-window, with the band forced | no LOCK and no FAIL while forced, LOCK once the force is cleared |
| between_low_bB, between_high_bB | band B locking halfway between a keep trip and its acquire trip | LOCK in another band, held; FAIL for between_low_b3 and between_high_b0, which have no band left |
| drift_faster_inside, drift_slower_inside | lock in band 1, then the line's delay ramped by 0.02% a reference cycle until VCTRL is halfway between the acquire and keep trips | LOCK and band held for 256 more cycles, DRIFT set, then a restart through CONTROL locks again with DRIFT clear |
| drift_faster_past, drift_slower_past | the same ramp, until LOCK falls | DRIFT set before LOCK falls, PRE a CK4 cycle after it, LOCK again with DRIFT clear |
| flicker_after_decision | mid acquire window of band 0, with a one-cycle VHI on the logic's input read 6, 12 and 18 CK4 cycles after the release | LOCK in band 0, after the last flicker |

The start control never leads the line from its precharge level to two periods. The
harmonic case therefore sets the model's filter to mid-window by hand one cycle after EN
rises in the forced band, and checks that PH0 to PH1 then reads about T/4.

A faster line lowers VCTRL, so the faster drifts start 5 mV above the bottom of band 1's
acquire window. The slower drifts start at 0.97 of band 0's lowest frequency, the highest lock
point that the search leaves in band 1. The ramp scales every cell delay of the model
(`delay_scale`), as a change of the die's temperature would.

The step from 300 to 600 MHz at the ss_hot parameters is the restart after a loss of lock
with the slowest precharge path. The 300 MHz start at the ff_cold parameters is the case of
a band 0 line that stays under 4T/7 and sets LONG with VLO.

## Checks

Each case is judged by the same monitors:

- PRE is held at least four times the longest `pre_tau_ns_bB` and VCTRL is within 20 mV of
  the band's `pre_level_v_bB` when PRE falls. The precharge count is set for CK4 at 150 MHz, so these two checks are
  not made when the reference is above 600 MHz, which happens only in out-of-range cases.
- LOCK rises only after eight CK4 samples in a row with VLO, VHI, LONG and SHORT clear and a
  one-period tap code, taken from the model's outputs at each CK4 edge and two edges late,
  each decided on the acquire window with ACQ steady over its edge.
- While LOCK is high and at least 32 reference cycles have passed since the last step or
  release, the error from FB to the nearest PH0 edge is within 40 ps, VCTRL is inside the
  keep window (after the 8 CK4 cycles that the logic takes to see it leave) and PH0 to PH1 is
  T/8 within T/16.
- LOCK never drops while the reference is steady, and LOCK and FAIL are never both high.
- PRE never rises while LOCK is high or on the CK4 edge that lowered it.
- DRIFT stays clear in the lock cases, with the reference and line steady.
- During reset the outputs hold their reset values, ACQ high among them.

A case that breaks any check is one failure, named with its first reason.

## Bench problems met

Verilator starts every flop at zero. The synchronised reset was therefore already low when
RSTB fell at time zero, no edge of it reached the other flops, and PRE stayed low through
the first reset. The testbench now runs 32 cycles before it asserts RSTB. The Icarus reset
test, which starts from X, is where reset itself is judged.

A comment line that begins with the word Verilator is read by Verilator as a pragma and
stops the build. The comments in tb/logic_tb.sv avoid it.

The first drift cases locked in the middle of band 1's acquire window and drifted from there.
Past the keep window at the ff_cold parameters the line was 45% faster than at lock, band 0
then started far below the detector's blind time after the restart, VCTRL ran to 1.15 V and the
search ended in FAIL. A drift of that size is not one the die can make, so the drifts now
start near the acquire trip on their own side.

The first flicker case flickered 12 and 20 cycles after the release, and LOCK had already risen
at cycle 11, so it tested nothing. It now flickers at 6, 12 and 18 cycles and fails if LOCK
rises before the last flicker. A copy of the logic without the persistence after the decision
time fails this case at every corner (run logic_scratch_nopersist).

The check that PRE does not rise on the edge that lowers LOCK first compared the CK4 edge counts
of the two events, which are triggered in the same time step in an order the simulator picks,
and a copy of the logic with PRE on that edge passed it. The check now reads LOCK as it stood
before the CK4 edge. It then catches that copy in every step, sweep and drift-past case
(run logic_scratch_mut4).

The model's vwin first took a decision on an edge where ACQ changed against the new tap. A copy
of the logic that used those decisions passed every case, because the persistence of 2 hides
a single misread sample a frame. The model now sets both flags for such a decision, and that
copy sets DRIFT in every steady lock case (run logic_scratch_mut2).

A step case first waited for LOCK right after the step, found the old lock still standing
and then judged its loss as a drop with a steady reference. After a step the bench now
waits out the whole acquisition time and judges LOCK at its end.

## Results

Run: `signoff sim signoff/hundel.toml logic -j 1 --out logic_bench4`, the committed
model parameters of that time (fitted from the schematic at each corner, with provisional acquire
trips, the keep trips moved inward by 20 mV), the model on its 5 ps step. The bench printed
cases = 103, failures = 0 and cpu_s = 35.3. The figures below are from the case logs of that run
(model). On the files regenerated with the measured acquire trips (run lead_logic2) it printed
cases = 103, failures = 0 again; its case logs were not read for the figures below.

| Parameters | Cases | Failed | Worst error with LOCK high | Relock after 300 to 600 / 600 to 300 MHz |
|---|---|---|---|---|
| tt | 34 | 0 | 5.3 ps (drift_slower_past) | 100 / 300 cycles |
| ss_hot | 35 (with outside_700) | 0 | 7.4 ps (drift_slower_past) | 96 / 196 cycles |
| ff_cold | 34 | 0 | 4.6 ps (sweep_300_600) | 196 / 392 cycles |

| Drift case | tt | ss_hot | ff_cold |
|---|---|---|---|
| faster, inside: band, VCTRL at lock and at the end of the ramp | 1, 0.524 to 0.509 V | 1, 0.486 to 0.471 V | 1, 0.542 to 0.527 V |
| faster, past: VCTRL when LOCK fell (keep trip), band after relock | 0.498 V (0.499 V), 2 | 0.460 V (0.461 V), 2 | 0.516 V (0.517 V), 2 |
| slower, inside: band, VCTRL at lock and at the end of the ramp | 1, 0.603 to 0.692 V | 1, 0.576 to 0.648 V | 1, 0.620 to 0.722 V |
| slower, past: VCTRL when LOCK fell (keep trip), band after relock | 0.704 V (0.702 V), 0 | 0.660 V (0.658 V), 0 | 0.734 V (0.732 V), 0 |

In every drift case DRIFT was set while LOCK held, and in every past case PRE rose one CK4
cycle after LOCK fell. The ramps run 460 to 1440 reference cycles. The largest errors come from
the ramp itself (0.02% of the delay a cycle), which the loop tracks with a lag. A ramp of 0.05%
a cycle gave 17.7 ps at ss_hot (run logic_bench3).

The logic fault (LOCK one CK4 cycle early, tests/faults/logic_lock_count.patch) was applied with
`patch -p1` to a copy of the project and run with `signoff sim signoff/hundel.toml logic`
(run logic_fault3). The bench printed cases = 103 and failures = 90.

## VCTRL outside the window while LOCK falls

With the parameter sets refitted after the SHORT path change in scpd, the ff_cold sweep case
(300 to 600 MHz in 2% steps) failed five checks. Band 11 held the sweep until VCTRL rose to
0.734 V, above the VHI trip at 0.732 V, and LOCK fell 8 reference cycles later, which is the
logic's specified response: vwin decides on a CK4 edge, its flag passes two synchroniser flops,
LOCK drops after LOSS_CYCLES (2) bad cycles, and the LOCK register adds one more. The check
had demanded LOCK low on the very cycle that VCTRL crossed the trip, which no clocked window
can give for a slow drift. It now fails when VCTRL stays outside the window with LOCK high for
more than those six CK4 cycles (24 reference cycles). The same run then gives 0 failures in 64
cases (`signoff sim signoff/hundel.toml logic`).

With the keep window read at five CK4 edges of every eight, the logic's response grows to
eight CK4 cycles (Start-up and band search, section Loss of lock), and the check now allows nine, 36
reference cycles, for where the crossing falls in its CK4 cycle.
