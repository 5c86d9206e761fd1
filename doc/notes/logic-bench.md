# Logic bench

The logic bench closes the loop of hundel_ctrl around the real-number model in Verilator
(`verilator --binary --timing`). tb/logic.py builds tb/logic_tb.sv with the model and the
RTL once into the run folder, then runs one simulation for each case with the parameter
file of the corner (`+params=tests/cases/model_params_CORNER.txt`). The frequencies of the
cases come from that file. The lowest frequency of band b is the line's delay at the
bottom of the window (`vlo_trip_v`) read as one period, and `fmin_mhz`, `fmax_mhz` and
the longest of the `pre_tau_ns_bB` are used as they stand.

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

The start control never leads the line from its precharge level to two periods. The
harmonic case therefore sets the model's filter to mid-window by hand one cycle after EN
rises in the forced band, and checks that PH0 to PH1 then reads about T/4.

The step from 300 to 600 MHz at the ss_hot parameters is the restart after a loss of lock
with the slowest precharge path. The 300 MHz start at the ff_cold parameters is the case of
a band 0 line that stays under 4T/7 and sets LONG with VLO.

## Checks

Each case is judged by the same monitors:

- PRE is held at least four times the longest `pre_tau_ns_bB` and VCTRL is within 20 mV of
  the band's `pre_level_v_bB` when PRE falls. The precharge count is set for CK4 at 150 MHz, so these two checks are
  not made when the reference is above 600 MHz, which happens only in out-of-range cases.
- LOCK rises only after eight CK4 samples in a row with VLO, VHI, LONG and SHORT clear and a
  one-period tap code, taken from the model's outputs at each CK4 edge and two edges late.
- While LOCK is high and at least 32 reference cycles have passed since the last step or
  release, the error from FB to the nearest PH0 edge is within 40 ps, VCTRL is inside the
  window and PH0 to PH1 is T/8 within T/16.
- LOCK never drops while the reference is steady, and LOCK and FAIL are never both high.
- During reset the outputs hold their reset values.

A case that breaks any check is one failure, named with its first reason.

## Bench problems met

Verilator starts every flop at zero. The synchronised reset was therefore already low when
RSTB fell at time zero, no edge of it reached the other flops, and PRE stayed low through
the first reset. The testbench now runs 32 cycles before it asserts RSTB. The Icarus reset
test, which starts from X, is where reset itself is judged.

A comment line that begins with the word Verilator is read by Verilator as a pragma and
stops the build. The comments in tb/logic_tb.sv avoid it.

A step case first waited for LOCK right after the step, found the old lock still standing
and then judged its loss as a drop with a steady reference. After a step the bench now
waits out the whole acquisition time and judges LOCK at its end.

## Results

Run: `signoff sim signoff/hundel.toml logic --corner tt`, model parameters fitted from the
schematic at each corner, PRE_CYCLES = 8, the model on its 5 ps step. The bench printed
cases = 64, failures = 0 and cpu_s = 50.9 (360 with the 1 ps model and the earlier parameter sets).
The table below is from the earlier run with PRE_CYCLES = 20.

| Parameters | Cases | Failed | Worst error with LOCK high | Relock after 300 to 600 / 600 to 300 MHz |
|---|---|---|---|---|
| tt | 21 | 0 | 7.2 ps | 144 / 292 cycles |
| ss_hot | 22 (with outside_700) | 0 | 15.0 ps | 152 / 148 cycles |
| ff_cold | 21 | 0 | 6.2 ps | 288 / 432 cycles |

The model's bands are wide (fmin 77 to 213 MHz, fmax 664 to 1531 MHz over the three
parameter sets), so the 300 to 600 MHz sweep stays locked in one band at every corner and
does not exercise a restart. The steps do. At the ff_cold parameters a 300 MHz start steps
on VLO from band 0 to band 1 and locks in band 2.

The logic fault (LOCK one CK4 cycle early, tests/faults/logic_lock_count.patch) was run with
`signoff run signoff/hundel.toml --only faults`. On the patched copy the bench printed
cases = 64 and failures = 57, every case that reaches LOCK, and the faults check passed.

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
