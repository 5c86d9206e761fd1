# Supply ripple at the last tap

The loop's bandwidth is 0.048 to 0.078 of the reference (29 to 47 MHz at 600 MHz), close to the
50 MHz of the supply_jitter row, so the loop does not simply stand aside while the line follows
the ripple. tb/supply.py therefore takes the row's figure from the whole IP with the loop closed,
and prints the figure with VCTRL held beside it.

## Bench

tb/supply_loop.cir holds the IP (spice/hundel.spice) at 600 MHz with 200 fF on every lane. The
reference comes through 50 ohm and is clean, and VDD comes through 1 ohm from a source that
carries 10 mV peak-to-peak at 50 MHz from the start of the run. Most of the logic's outputs are
sources: the band is held, PRE is low, RSTB is released before the clock starts and EN rises in
the third cycle. ACQ carries the locked window pattern on the IP's own CK4 edges, as the logic's
kit flop would drive it (section ACQ in lock below). A source on the IP's own VCTRL node
(x1.vctrl) holds VCTRL through a switch until the switch opens.

A run of the bench has four steps:

1. The band and the line bench's delay table of that band, read from tb/taps_line.toml, which
   the taps bench's nominal run measures at the same window (vwin's references, each moved inward
   by the 15 mV offset) with two steps a band, band 00 first. The one-period VCTRL is interpolated
   from the table.
2. A calibration run of the IP with EN low, ACQ low, no ripple and VCTRL held at the table's
   points for T + 50 ps and T - 50 ps, one edge each. The IP's lock VCTRL is interpolated between
   them, and the run's CK4 edges place the ACQ pattern of the next run. The
   IP's line is faster than the line bench's at the same VCTRL (0.6128 V against the table's
   0.6239 V at ss_hot), which this bench does not take apart. The line bench has a PMOS diode in
   place of the pump's input and a kit inverter in place of div4, and no wire loads on VBN, VBP
   and IB.
3. The ripple run, VCTRL held at that point. One ripple period from 14 ns after the clock starts
   gives the open-loop figures.
4. The same run, switch open. After 15 ns the next three ripple periods give the row's figure.
   The run fails unless the loop is seen to close there (section Closed-loop checks).

`jitter_pp_ps` is the peak-to-peak of FB's edge against its reference edge over the three periods,
mean taken out. It includes ckin, the lead-in cell and the buffers, because all of them sit on the
rippled VDD. `period_pp_ps` is the worst peak-to-peak within one ripple period, and `drift_ps` is the
mean of the last period less that of the first, which shows how far the loop had still to settle.
`line_pp_ps` is the line alone (FB - PH0), and `line_transfer` is its closed-loop figure over its
open-loop one.

## ACQ in lock

Once locked, hundel_ctrl holds ACQ high for the last two of every eight CK4 cycles, so vwin
compares VCTRL against its acquire taps for 13.3 ns in every 53.3 ns at 600 MHz. The switch kicks
the ladder taps and the comparators, and the burst on VCTRL every 32 reference cycles in the loop
bench most likely comes from it (acq_lock_burst in signoff/pending). The bench used to tie ACQ
low and so left this out. In runs u4_supply_tt2, u4_supply_ss_hot and u4_supply_ff_cold the
ripple's own motion of VCTRL (cycle means stepping by up to 76 / 154 / 79 uV at tt / ss_hot /
ff_cold) hides any step at the ACQ edges.

ACQ now follows the pattern that the script reads from rtl/hundel_ctrl.sv (FRAME_CYCLES and
ACQUIRE_CYCLES). It is a PWL source placed on the CK4 edges of the calibration run, which has the
same reset and clock as the ripple run. Each ACQ edge crosses VDD/2 one clock-to-output delay
of the kit flop (sg13g2_dfrbp_1) after its CK4 edge, on a ramp as long as the flop's own edge.
A small deck, tb/supply_flop.cir, measures both at the corner: the flop toggles on CK4 from a
buf_2, as div4 drives it, into vwin's ACQ input (an inv_1). It gives `flop_rise_ps`,
`flop_fall_ps` and `flop_ramp_ps`. ACQ rises on the first CK4 edge of the closed periods, so the
three periods hold a rising, a falling and a rising edge, and the open period holds the fall of
the pulse before. Other placements of the frame against the ripple were not run. The script checks every ACQ edge of the ripple run against the CK4 edge of
that run that should have made it (one edge each, within 1 ns after it, none elsewhere) and
fails otherwise. It prints `acq_delay_ps` (mean delay from CK4 to ACQ in the ripple run) and
`acq_edges_closed`.

The first version put the flop itself into the IP's deck with the pattern on its D input (runs
u4_supply_C and u4_final_C). It gave nearly the same figures (section Figures), and ACQ followed
CK4 by 187 / 262 / 135 ps at tt / ss_hot / ff_cold, but its 34 devices made the ripple run 7 to
10% dearer in runs paired on the same load (345.6 against 370.8 CPU-s at tt, runs u4_before_tt and u4_supply_tt, and
411.1 against 451.7 CPU-s at ff_cold, runs u4_pair_before_ff_cold and u4_pair_after_ff_cold).
A source on the measured delay moves ACQ at the same times within the few picoseconds that the
ripple moves CK4, at no cost beyond the flop's own deck.

We did not use hundel_ctrl itself through d_cosim, as the loop bench does, because the logic
raises LOCK only after its precharge count and eight good samples, and its locked pattern only
starts then. A scratch copy of the tt ripple run with the logic driving ACQ from the IP's own
flags, taps and CK4 (d_cosim, xtrtol 7, run u4_cosim_tt) raised LOCK at 118.4 ns and the first
locked ACQ edge came at 158.4 ns. Its 220 ns took 552 CPU-s for 29,065 time points against about
330 CPU-s for the 119 ns of the product's ripple run, at the same number of points a
nanosecond. The closed periods would have to start after LOCK, which makes the bench about 200
CPU-s a corner dearer, well over the CI budget. The source has the same pattern on the same CK4
edges, and only the logic's clock tree in front of its own flop is left out.

## Closed-loop checks

A loop that never closed gave a lower figure than the closed one at ss_hot (16.4 against
18.7 ps), so the row alone could pass a bench whose hold never let go. The script now prints
the closed-loop evidence and exits non-zero, which voids the run and fails the row, unless all
four hold:

| figure | what it is | must be |
|---|---|---|
| `vctrl_ripple_mv` | amplitude of VCTRL's 50 MHz tone over the three closed periods | above 0.03 mV |
| `idle_cycles` | closed reference cycles without exactly one UP and one DN rising edge within half a period of PH0 | 0 |
| `lock_error_last_ps` | FB - PH0 - T, mean over the last closed ripple period | within 8 ps of zero |
| `drift_ps` | FB's error, mean of the last closed period less that of the first | within 3 ps |

The tone is taken on a uniform resample over whole ripple periods, so VCTRL's 600 MHz ripple
(about 2.5 mV peak-to-peak) does not enter it. `open_vctrl_ripple_mv` is the same over the held
period, for comparison. The floor sits a factor of four under the smallest closed figure
(0.119 mV at tt) and more than 100 times above a held VCTRL (0.00016 to 0.00026 mV). The lock
error's bound takes in the loop's static phase error at 600 MHz (+4.2 ps at ff_cold) with
margin, and the drift's bound the slow tail at ss_hot (-1.3 ps).

The tone shows that the switch opened, but not that the detector drives VCTRL. We released
VCTRL with EN never raised in scratch copies of the bench (runs u4_noen_tt and u4_noen_ss_hot,
before the pulse count existed). VCTRL then floats and still carries 0.111 mV of the tone at both
corners, and 2.45 / 2.14 mV of 600 MHz ripple, through its coupling to the rippled supply and the
switching line. The lock error stayed at +3.45 / +2.12 ps with 0.02 / 0.03 ps of drift, so those
runs passed every other check. Per-cycle steps of VCTRL there follow the phase error as closely
as in the closed loop at tt (correlation -0.93 against -0.92), because the pump's charge in one
cycle moves VCTRL far less than the coupling does, so no cheap reading of VCTRL alone tells the
two apart. In lock both halves of scpd set on every cycle, so the script counts the rising edges
of UP and DN (x1.up and x1.dn) around each closed PH0 edge. The closed runs have none missing,
and the copy with EN never raised now reports all 37 closed cycles idle and exits 1 (runs
u4_noen2_tt with the flop and u4_noen3_tt with the source on ACQ, 5.62 ps).

These runs also show how much of the row's figure the loop itself makes. With VCTRL released and
the detector idle, jitter_pp_ps reads 5.63 / 17.93 ps at tt / ss_hot against 5.66 / 18.76 ps
closed and 3.46 / 16.36 ps held. Most of the rise from the held figure therefore comes from VCTRL
leaving the ideal source and following the supply through its coupling, and the loop's own
correction adds about 0.8 ps at ss_hot and next to nothing at tt.

## Figures

`signoff sim signoff/hundel.toml supply --corner C -j 1` (runs u4_src_tt, u4_src_ss_hot and
u4_src_ff_cold, schematic, nominal devices, ACQ in its locked pattern):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 00 | 00 | 01 |
| VCTRL held (V) | 0.5404 | 0.6128 | 0.5651 |
| jitter_pp_ps, loop closed (row) | 5.67 | 18.76 | 5.65 |
| period_pp_ps | 5.67 | 18.61 | 5.65 |
| drift_ps | -0.10 | -1.27 | +0.01 |
| open_jitter_pp_ps, VCTRL held | 3.44 | 16.36 | 2.74 |
| line_pp_ps, closed / open | 2.63 / 3.71 | 10.10 / 7.77 | 2.79 / 2.25 |
| line_transfer | 0.71 | 1.30 | 1.24 |
| lock_error_ps (FB - PH0 - T in the closed periods) | +1.05 | -1.66 | +4.22 |
| lock_error_last_ps | +1.07 | -2.10 | +4.24 |
| vctrl_ripple_mv, closed / held | 0.119 / 0.00016 | 0.243 / 0.00026 | 0.132 / 0.00016 |
| idle_cycles | 0 | 0 | 0 |
| flop_rise_ps / flop_fall_ps / flop_ramp_ps | 188 / 168 / 50 | 262 / 237 / 63 | 135 / 127 / 41 |
| acq_delay_ps | 182 | 259 | 138 |
| acq_edges_closed | 3 | 3 | 3 |
| cpu_s | 403 | 388 | 376 |

The runs with the flop in the IP's deck (u4_final_C, and u4_supply_C before the pulse count)
read 5.66 / 18.76 / 5.64 ps, and the other figures moved by at most 0.06 ps, 0.01 in
line_transfer and 0.001 mV.

The row is met at every corner, by 1.2 ps at ss_hot. The ACQ pattern adds 0.06 to 0.07 ps to
the row's figure against ACQ tied low (5.61 / 18.69 / 5.58 ps, runs u4_before_tt,
u4_before_ss_hot and u4_before_ff_cold, the same code as runs cutline_supply_C_after below),
and the open-loop figures move by under 0.02 ps. The closed loop raises FB's figure by about 15%
at ss_hot, 64% at tt and twice at ff_cold, where the open-loop figure is small. At tt the line's own share falls in the closed
loop (line_transfer 0.71) while FB's figure rises. At ss_hot the buffers and ckin carry about
as much as the line, as before (PH0 against the reference moves by about 10 ps peak-to-peak in
run taps_supply5_ss_hot).

A scratch copy of the bench whose switch never opens (runs u4_open_ss_hot and u4_open2_ss_hot
with the flop, u4_open3_ss_hot with the source on ACQ) reads 16.90 ps, which would meet the row,
with `vctrl_ripple_mv` 0.00021 to 0.00023, `line_transfer` 1.02 and no idle cycles. The script exits 1 with "loop not shown closed: VCTRL
carries 0.000 mV of the ripple, not over 0.03 mV", so the row is not measured.

Before the ACQ pattern and the checks, with ACQ tied low (runs cutline_supply_C_after, schematic):
5.61 / 18.69 / 5.58 ps closed and 3.44 / 16.36 / 2.74 ps held, lock_error_ps +1.05 / -1.66 /
+4.21, 360 / 358 / 362 CPU-s.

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

Runs taps_supply2_C, taps_supply4_C and taps_supply5_C are earlier versions of this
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
the filter's integrating capacitor. The -1.28 ps of drift at ss_hot is that tail. It enters the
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
there the load outweighed the table. ff_cold was not run after that change.

The ACQ source and the flop's deck leave the IP's deck as it was, and the ripple run takes
15,795 time points at tt against 15,765 with ACQ tied low. The flop's deck takes about 2,500
points of some 40 devices, under a second. The CPU seconds in the table above come from a
machine that four other jobs shared, and they scatter with the load, so the cost was taken
from a pair of runs side by side: at ff_cold the bench took 376.2 CPU-s against 378.0 with ACQ
tied low (runs u4_src_ff_cold and u4_pair2_before_ff_cold). The same code with ACQ tied low
took 345.6 / 313.7 / 361.5 CPU-s earlier on (runs u4_before_tt, u4_before_ss_hot and
u4_before_ff_cold), 1,021 in all, and 1,016 CPU-s in the last CI run, so the bench should stay
near 1,020 CPU-s over three corners.

The supply and the clock of the ripple run were tried as B sources of time on the same PWL
points, which set no breakpoints, at tt. With the supply alone as a B source the run took
15,224 time points against 15,794 (runs cpucut_c2_supply_tt_s1 and cpucut_c2_supply_tt_base),
and line_pp_ps rose by 0.025 ps, jitter_pp_ps by 0.013 ps and line_transfer from 0.729 to 0.736,
because the 0.5 ns corners of the ripple no longer place the steps. A saving of under 4% of
the points does not pay for that, so both sources stay PWL. The run with the clock as a B source
as well (cpucut_c2_supply_tt_s2) was stopped at 117 of its 119 ns when it seemed slower, and one
at T/100 before its ripple run. line_transfer, a ratio of two peak-to-peak figures of about
3 ps, had already moved by 0.9% with fewer breakpoints, so neither was taken further. The CPU
seconds of these runs came from a machine far busier than the base run's and do not compare.
