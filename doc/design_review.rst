Design review
=============

The plan was given with the specification and the table of limits to reviewers who had no
part in it. They worked concrete cases by hand, with flip-flop timing from the kit's Liberty
and mismatch coefficients from its model files. A second reading of the plan against the
specification added four cases (S1 to S4). Nothing in either reading was simulated. The
table below keeps each fault, how bad it was, what was changed, and the test or run that
covers it. Where the covering part is not built yet, the run is named as it will exist and
the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Window flags taken from UP and DN sampled at PH1 read the detector's own reset pulse.
       At 300 MHz PH1 falls inside the pulse, so both flags are set at zero error and LOCK
       never asserts.
     - serious
     - LONG and SHORT come from tap levels (PH7 and tap 9) sampled at REF by matched kit
       flops, so their thresholds (8T/7 and 8T/9) depend on line delay alone.
     - Loop run at every corner prints ``long_release``, ``short_release``, ``long_lock`` and
       ``short_lock``. At tt SHORT is set just after release and both flags are clear in lock.
       The scpd block testbench (schematic, a scratch deck not kept in the repository) put the
       thresholds at 1.12 to 1.14 T and 0.86 to 0.88 T at 300 and
       600 MHz. The pdcp variant with FB skewed by 0, 0.7 and 1.3 T/8 at 300, 450 and 600 MHz
       is now the flags bench (row window_flags): no wrong reading at tt, one wrong SHORT reading
       at ss_hot, which stands in signoff/pending.
   * - 2
     - Nothing holds VCTRL inside the control window. At tt and 300 MHz the fastest band
       locks near 0.3 V, outside the pump's matched range, and at 250 MHz FAIL is never
       raised.
     - serious
     - vwin flags VCTRL below or above the window. The search moves on VLO and fails with
       no band left. LOCK needs VCTRL inside the window.
     - Loop run requires VLO and VHI low for ``locked``. The model and logic bench cases
       at 1.02, 1.07 and 1.13 times each band's lowest frequency and out of range run in the
       logic bench (model, 64 cases, 0 failures) and in the model bench's out-of-range searches.
       The transistor run from PRE at 300 MHz is not built yet.
   * - 3
     - A reference step while locked can leave the band at its rail with LOCK still high,
       with a static error three to five times the limit.
     - serious
     - VLO or VHI while locked drops LOCK and restarts the search (see S2).
     - Logic bench sweep 300 to 600 to 300 MHz in 2% steps (model, every corner's parameters,
       no failure).
   * - 4
     - The ends of the line are unlike the middle. PH0 buffered a sharp clock edge and
       dcell8 drove no next cell, so PH1 or PH7 was 22 to 65 ps off.
     - serious
     - dcell0 ahead of tap 0 and dcell9 after tap 8, so every tap is a cell output with
       the same load. div4 is clocked from ckin.
     - Loop run at every corner prints the eight spacings, ``tap_sys_err_ps`` and the nine
       buffer input slews. The systematic error is 7.5 ps at tt, 8.6 ps at ss_hot and 30.5 ps
       at ff_cold in the first loop. After the band-switch repair (R3 below) the loop gives
       7.8, 10.1 and 3.2 ps, and the spacing bench (row tap_spacing_systematic) covers every
       band at 300, 450 and 600 MHz.
   * - 5
     - A self-biased pump could not hold beta between 0.15 and 0.45, because the band
       load and gm/I spread it about 8:1.
     - serious
     - The pump fraction is set by the band bits inversely to the band load, and the
       control window is narrowed to a 2:1 change of gm/I.
     - Tuning bench prints the line gain per band. The model bench prints ``beta_min`` and
       ``beta_max`` over band, frequency and VCTRL (0.06 to 0.22 in the model, below plan, in
       signoff/pending as beta_spread).
   * - 6
     - The loop equation left out C2 and the correction lag, so the step response departs
       from the first-order one by 30% and the bandwidth reaches 0.15 f.
     - serious
     - The model tracks VCTRL in time. beta uses C1 + C2, with its upper bound at 0.33.
     - Charge-kick bench (tb/kick.py, tt and ss_hot; its ff_cold operating point fails).
       ``model_agreement`` is not built yet.
   * - 7
     - A cell delay sigma of 1.5 ps did not fit the line's power budget with short
       starving devices.
     - serious
     - Starving devices at L of 0.5 um or more, cell sigma budget 1.9 ps, buffer 1.5 ps,
       line budget 3.0 mW.
     - The taps bench measures the cell and buffer sigma and the tap error under mismatch, with
       20 samples a corner in CI.
   * - 8
     - The planned 80 to 150 ps reset pulse cannot be built from kit flip-flops.
     - serious
     - scpd's PFD core is now two transistor-level halves with a NAND reset, and the reset
       overlap is 138 to 276 ps (about 0.3 to 0.5 ns with the kit flops). The pump mismatch
       budget stays at 1.5%.
     - pdcp bench prints ``reset_ps`` and ``mismatch_pct`` beside the static phase error, with
       20 mismatch samples a corner in CI. The model bench's fit in the clean-clone CI run of the
       new detector gives 197 / 276 / 145 ps of overlap (tt / ss_hot / ff_cold, schematic).
   * - 9
     - CI would take about twice its 30-minute aim because of searches inside mismatch
       samples.
     - minor
     - One transient per sample, with steps inside the run.
     - CI prints each bench's ngspice CPU seconds (``make cpu-times``). The clean-clone CI run
       of the detector of scpd's own (8 cores, every bench at once) printed 1424 to 2009 CPU-s a
       corner for the loop, 340 to 407 for the model, 276 to 315 for start, 206 to 281 for
       startup, 144 to 180 for flags, 127 to 158 for supply, 76 to 116 for spacing, 64 to 66 for
       tuning, 64 to 65 for div4 and 37 for the logic bench. The pdcp and taps samples took 15
       to 30 and 15 to 59 CPU-s each, so their 20 samples a corner run in CI. ``make test``
       took 2690 s of wall time, over the 30-minute aim; the loop at ff_cold sets it.
   * - S1
     - Precharged to VDD, the fastest band at tt is about 0.5 ns long, shorter than the
       detector's reset plus recovery. The second FB edge after EN is lost, the next
       reference edge reads as "line long", the pump holds VCTRL at the rail, and the search
       reports FAIL where the loop should lock.
     - serious
     - The case held. The scpd block testbench (schematic) measured a blind time of 781 ps at tt, 1100 ps at
       ss_hot and 569 ps at ff_cold, and the behavioural loop stuck at minimum delay in band
       00. lf now precharges VCTRL to a starving-device replica a little above the window's
       top (about 0.75 V at tt), not to VDD.
     - startup bench (row start_margin) prints the starting delay of every band and the blind
       time; the model bench fits the blind time (477 / 680 / 369 ps) and counts starts at VDD.
       In the clean-clone CI run of the detector of scpd's own (schematic) the margin is 424 /
       801 / 256 ps, and every start at VDD in band 00 locks in the model at tt and ss_hot,
       where the kit flops held 40 and 16 of them at VHI (model-bench.md).
   * - S2
     - Locked at 300 MHz in the slowest band, the reference moves to 600 MHz. The line is then
       two periods long, no neighbouring band is defined by the flags, and a search that only
       steps slower never reaches the right band.
     - serious
     - The case holds for the plan's sequence. After any loss of lock the logic asserts PRE,
       clears EN and restarts from the fastest band (doc/sequence.rst).
     - Logic bench steps from 300 to 600 MHz and back (model, relocks at every corner's
       parameters).
   * - S3
     - At ss_hot a 700 MHz reference, above the fastest band's 620 MHz, settles at one period
       with VCTRL above the window. VHI is set, VLO and LONG are clear and the tap code is
       valid, so the search neither locks nor fails.
     - serious
     - The case holds for the plan's sequence. VHI in the fastest band sets FAIL, and any band
       that ends without LOCK or a defined next step sets FAIL (doc/sequence.rst).
     - Logic bench and the model bench's searches at 1.05 times the measured fmax (FAIL at
       every corner).
   * - S4
     - With vwin's thresholds 15 mV inside their nominal places and bands that overlap by
       10%, some in-range frequencies are rejected by both neighbouring bands, while the
       tuning rows taken on the nominal window still pass.
     - serious
     - The tuning bench now measures vwin's trip voltages at the corner and takes fmin, fmax
       and the overlap between them, each moved inward by the 15 mV offset budget.
     - Tuning bench, every corner (``vlo_trip_v``, ``vhi_trip_v``, ``fmin_mhz``,
       ``fmax_mhz``, ``overlap_pct``).

Second round: the first loop
----------------------------

The first all-transistor loop was read as a designer would, with its benches and its CI run
at the three corners, and the logic's rules were read against those figures. Nothing in this
round eases a limit. Figures named "start", "flags", "spacing", "startup", "loop", "tuning",
"supply", "model" and "logic" are from those benches run by ``signoff sim`` at the corner
named, on the schematic (or the model, where it says so).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Lock took 34 cycles at ss_hot against 32, because VCTRL was released at 0.72 V, above
       the window's top (0.655 V), where the line's gain is small.
     - serious
     - lf precharges from a copy of vwin's VHI ladder, so the starting level tracks the
       window's top (0.663 V at ss_hot).
     - Loop at 600 MHz with the logic acting, clean-clone CI run of the stronger pump legs
       (schematic): 19 / 11 / 23 cycles (tt / ss_hot / ff_cold). Model ``lock_cycles`` for
       the lock_time row in the same CI run: 23 / 20 / 22. Loop searched from band 00 on the
       same cells (schematic, loop-300mhz.md): 18 / 18 cycles at 300 MHz (tt / ss_hot; ff_cold
       stopped at the bench's time limit) and 28 / 26 / 16 cycles at 450 MHz. The 24-cycle
       target is missed at 450 MHz at tt and ss_hot on transistors and stands in
       signoff/pending (acquisition_24). The pump legs B and C grew by a finger and bands 01
       to 11 precharge from a tap about 80 mV above band 00's (model-acquisition-pump.md).
   * - R2
     - Static phase error of -22.6 / -32.6 / -18.2 ps before mismatch left 7 ps for mismatch at
       ss_hot.
     - serious
     - Split in the pdcp bench: detector path skew is under 3 ps and the pump's DC mismatch
       under 1 ps. Nearly all of the error was charge stored while both switches of a steering
       pair are off at the UP and DN crossings. The pump now steers make before break from
       local skewed inverters, its replica is full size and its NMOS mirrors run at L = 2 um.
       The detector's own halves shortened the reset overlap. The idle follower's offset and
       the detector path skew under mismatch are what is left.
     - pdcp bench, nominal, window bottom / lock / top: +0.3 / +9.2 / +10.5 ps at tt, -15.4 /
       +2.1 / +2.5 ps at ss_hot, +2.2 / +11.0 / +4.8 ps at ff_cold (detector-scpd.md; was -28.2 /
       -49.9 / -23.2 ps at the bottom on the first pump). With the stronger pump legs the bottom
       is +3.2 / -10.4 / +5.0 ps (model-acquisition-pump.md). Loop bench at 600 MHz in the
       clean-clone CI run of the stronger pump legs: +1.1 / -2.3 / +4.3 ps. With 20 samples in
       that run, mean +- 3 sigma reaches -40.6 / +49.8, -74.3 / +51.5 and -2.9 / +29.4 ps, so
       ff_cold is met. All schematic. signoff/pending (static_phase_error, static_error_10ps).
   * - R3
     - Tap spacings alternated (30.5 ps at ff_cold, 64 to 88 ps at 300 MHz with band units).
     - serious
     - The NMOS band switches charged a unit only to VDD - Vth, so a rising edge carried about
       four times the charge of a falling one. The switches are now transmission gates, the unit
       is 5u square, and dline has a lead-in and an end cell.
     - spacing bench (row tap_spacing_systematic): 7.65 / 5.36 / 8.54 ps in the clean-clone CI
       run of the stronger pump legs, with the delay decks' 0.1 ns step limit (schematic; 7.80 /
       6.37 / 7.01 ps at the old 1.2 ns limit), a ramp along the line and no longer an
       alternation; in signoff/pending. Four further attempts (VBN decoupling, a second lead-in
       cell, stronger keepers on it, the lead-in cell held in band 00) were dropped
       (line-band-switch-asymmetry.md).
   * - R4
     - An FB edge between ARM's release and the FB flop's release armed the detector without DN,
       so every later REF edge paired with its own FB edge and the search failed.
     - serious
     - EN passes a kit latch that is open while FB is high, and its output releases ARM and the
       FB flop through identical gates.
     - start bench (row start_race): 8 bad starts of 167 on the old cell at tt, none on the new
       one at any corner.
   * - R5
     - The detector's blind time (781 / 1100 / 569 ps) left little margin under the starting
       delay, and band 00 at ff_cold was near the blind time.
     - serious
     - The start level sits at the window's top, and scpd's PFD core is now two
       transistor-level halves with a NAND reset in place of the kit flops, which cuts the blind
       time to 525 / 710 / 388 ps.
     - startup bench (row start_margin): 424 / 800 / 256 ps in the clean-clone CI run of the
       stronger pump legs (schematic; 122 / 369 / 23 ps with the kit flops). The same bench at
       the six corner crossings gives 405 to 765 ps on the detector's first CI version
       (startup-blind-trials.md, schematic). The shorter blind time let starts longer than one
       period plus the blind time keep their late FB edge, which raised the model's harmonic
       runs at ss_hot from 8 to 24. Bands 01 to 11 now precharge from lf's upper tap, and the
       model bench in the same CI run counts no harmonic run at any corner.
   * - R6
     - PRE held one CK4 cycle left VCTRL far from its level after a loss of lock.
     - serious
     - The ladder copy drives the precharge with a 4.1 / 5.8 ns time constant (tt / ss_hot,
       kick bench), and the logic holds PRE for 8 CK4 cycles.
     - Logic bench checks PRE against four ``pre_tau_ns`` of the parameter set in every case,
       including the 300 to 600 MHz step at ss_hot. In the transistor loop at 300 MHz
       (schematic, loop-300mhz.md) VCTRL was back at the precharge level (0.708 to 0.743 V)
       before every release of the search, including those after bands that had left it at
       0.43 to 0.51 V. A restart after a loss of lock was not run on transistors.
   * - R7
     - scpd's SHORT path expected the unbuffered tap 9 but was fed the buffered one, so SHORT
       never set at ss_hot.
     - serious
     - TAP9 now comes from dcell9's output, as the cell was designed. The SHORT flop holds its
       state near setup, so its threshold moved by 0.015 T with the direction of approach; a
       buf_1 after the delay gate puts both edges inside the window.
     - flags bench (row window_flags), each point reached from its harder side: 0 wrong readings
       of 36 at every corner, SHORT at 0.856 to 0.881 T.
   * - R8
     - Band 00 reached only 641 MHz at ss_hot, little margin for an extracted line.
     - serious
     - Three dcell attempts (line-range-margin.md) reached 701.4, 780.1 and 786.7 MHz at
       ss_hot. None is kept: the second alternates the tap spacings, and the third slows the
       model's acquisition to 30 / 32 / 26 cycles with the stronger pump legs. One dcell drawn
       in Magic and extracted (dcell-layout.md) gives 543.6 MHz at ss_hot, about 0.84 of the
       schematic speed, most of it the tap nets' wiring. Drawn with the third attempt's sizes,
       short contacts and moved tracks it reaches 662.9 MHz, but the loop then misses
       model_agreement at ss_hot (21.1 %), so that version is not kept.
     - tuning bench, 646.5 MHz at ss_hot in the clean-clone CI run of the stronger pump legs
       (schematic); tuning bench with the extracted dcell, run lay_tuning_ss_hot (one drawn
       cell, the schematic's wire loads between cells); signoff/pending (range_margin).
   * - R9
     - The logic's rules: out of range defined by fixed frequencies, a coarse LOCK, unsynchronised
       flags, no hysteresis, and CK4 stopped in reset.
     - serious
     - Out of range is judged against the range measured at the corner; checks allow the
       settling after a step; two flops on every asynchronous input; LOCK drops after two bad
       cycles and is kept through one; asynchronous assert and synchronous release of reset.
     - logic bench (64 cases, 0 failures, model) and the reset test (0 unknown outputs, Icarus).
   * - R10
     - PH7 sampled at REF is also low for lines under 4T/7, so LONG set at release in a band far
       too fast would read as a reference above the range.
     - serious
     - VLO is read first: a band that ends with VLO and LONG steps on VLO, and only LONG with VLO
       clear in the fastest band sets FAIL.
     - logic bench at 300 MHz with the ff_cold parameters (steps from band 00 and locks). The
       transistor loop at 300 MHz, searched from band 00 at every corner (schematic,
       loop-300mhz.md), locks in band 01 at tt, 00 at ss_hot and 11 at ff_cold. Every band it
       left had VLO set with LONG clear at the decision, so the VLO-and-LONG case itself did not
       arise there, and band 00 at ff_cold reaches one period at 0.43 V.

Third round
-----------

The design after the logic, model and corners work was read again with its benches, its pending
list and the notes on the drawn line. The rows below are the cases of that round that the
current work has reached. T2, T6 and T8 belong to the drawn line and the phase buffers and are
not built yet. Every figure is from the schematic or the model, in the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A locked loop restarts when the die drifts, because the search and the lock watch use the
       same VLO and VHI trips. PRE rose on the CK4 edge that lowered LOCK, and one bad cycle after
       a band's decision time sent the search to FAILED.
     - serious
     - vwin has acquire taps on the same ladders as its keep taps, picked by ACQ through
       transmission gates in front of the same comparator, 12.6 to 18.1 mV inside the keep
       trips (20 K at each corner's measured coefficient). The search steps and accepts on the
       acquire window. In lock the logic reads the keep window six CK4 cycles and the acquire
       window two of every eight, and leaving the acquire window sets the sticky DRIFT bit.
       LOCK falls one CK4 cycle before PRE rises, and a fault after the decision time must last
       two cycles.
     - logic bench, 103 cases at every corner's parameters with the measured acquire trips,
       0 failures (run lead_logic2, model), drift inside and past the keep window, lock points between
       the trips and a one-cycle flicker; vwin bench (acquire_tap_error) and tuning bench
       (acquire_overlap 15.9 / 10.4 / 16.1 %, runs vwin_final_tuning_*). The transistor loop
       with ACQ locks at 600 MHz at every corner (runs cutloop_tt_after, cutloop_ss_hot_after
       and cutloop_ff_cold_after, schematic). Its 300 and 450 MHz cases have not run
       (signoff/pending lock_near_vlo), and a small kick every 32 cycles in lock is listed
       (acq_lock_burst).
   * - T3
     - The pdcp row was judged at points the loop does not use (band 11 at the window floor at
       ss_hot) and missed the 300 MHz lock point.
     - serious
     - Points at the lock points that the search keeps at 300, 450 and 600 MHz and at the keep
       window's edges in those bands, from the corner's own line delay; the row read at the
       300 MHz lock point by rule, one project row for every other point; step limit checked at
       half its value; sigma by device group. Three sizing attempts are recorded and none kept.
       The samples read the corner's nominal line delay and low reference from a generated
       table (tb/pdcp_line.toml), which each corner's nominal run holds to a fresh measurement
       (row pdcp_line_table). Where a lock point lies within the comparator's 15 mV offset of
       that reference, the next slower band is a point of its own with its own row.
     - pdcp bench, 20 samples a corner (runs pdcp_mc_tt, pdcp_mc_ss_hot, pdcp_mc2_ff_cold):
       static_phase_error -19.2 / +26.4, -32.9 / +26.7, -13.4 / +25.6 ps, every point row met;
       with the table and the slower-band points (runs cutpdcp2_tt, cutpdcp2_ss_hot,
       cutpdcp2_ff_cold) -19.2 / +26.5, -30.4 / +22.8, -13.4 / +25.6 ps, lock300_slow
       -18.6 / +29.7 and -28.7 / +28.0 ps at tt and ss_hot, lock450_slow -7.1 / +27.4 ps at
       ff_cold. The faster band where a comparator trips low is not a point yet
       (pdcp_band_decision);
       ``make pdcp-breakdown`` (run pdcp_breakdown_ss_hot). The bench's CPU is listed
       (pdcp_cpu).
   * - T4
     - The taps bench scaled the spacings by the period over their sum, so the line's own
       static phase error never reached tap_error.
     - serious
     - Two VCTRL steps in one run, spacings interpolated to line totals of T and T plus and
       minus 40 ps, worst kept, the figure at T printed beside it.
     - taps bench, 20 samples a corner (runs taps_final_taps_*): 20.85 / 24.17 / 18.43 ps,
       missed and listed (tap_error). With the samples' steps from the taps line table, second
       two-core CI run of d97a228 (schematic): 20.31 / 24.23 / 18.59 ps.
   * - T5
     - The supply bench held VCTRL with a source while the loop's bandwidth is close to the
       50 MHz ripple. Its clock also stopped two cycles early, which made the last kept edge late.
     - medium
     - The whole IP with the ripple, VCTRL held for one ripple period, then three periods with
       the loop closed; the clock runs to the end.
     - supply bench (runs taps_final_supply_*): 5.62 / 18.71 / 5.59 ps closed, 3.45 / 16.36 /
       2.79 ps open, met. On the taps line table the same figures at tt and ss_hot (runs
       tt_supply_C_after, schematic).
   * - T7
     - CI would take over 100 minutes on a two-core machine.
     - serious
     - The loop bench measures the line in bands 00 and 01 only; detector trials and the
       precharge transient are trimmed to what the fit reads; flags and start use B sources
       without breakpoints; CI prints its whole time and every bench run's CPU seconds. The
       pdcp samples read a nominal line table held to a fresh measurement at each corner, the
       loop keeps trtol at 7 with a T/100 step, the model's detector trials sit near each
       corner's thresholds, and taps and supply end their
       tables and ripple runs sooner. The loop reads the model bench's committed parameter
       files, the model bench reads its line table from committed files that the modelline
       bench holds, and the taps samples read a nominal line table, each file held to a fresh
       run by a row.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone: green in 5,822 s (97 minutes) with
       11,226 CPU-s of benches, then green in 5,906 s (98.4 minutes) with 11,566 CPU-s after
       the committed tables, with pdcp and the loop dearer than in their own runs. Still over
       90 minutes, and the drawn line will add about 4,000 CPU-s (signoff/pending
       ci_two_cores, doc/notes/ci-two-cores.md). With the fourth round's repairs and the
       runs ended after their last reading, a clean clone of 4fcb44a was green in 6,593 s
       (109.9 minutes) with 12,880 CPU-s of benches, so the budget is still missed by about
       2,900 CPU-s (section The third two-core run).

Fourth round
------------

The fourth reading covered the acquire and keep windows, the mismatch benches and the CI cuts.
The rows below are the cases of that round that the current work has reached.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U2
     - range_low and range_high read the keep window, though the search accepts a band only
       inside the acquire window. At ss_hot range_high read 646.4 MHz where band 00 is accepted
       only up to 612.1 MHz, and at ff_cold range_low read 268.4 MHz against 287.5 MHz. The
       drawn line's line_delay row took its VCTRL at the keep window's top in the same way.
     - serious
     - The tuning bench prints fmin_mhz and fmax_mhz from the acquire window, both acquire
       trips 15 mV inside their measured places, and the keep window's range as
       fmin_keep_mhz and fmax_keep_mhz. The line power is taken in the fastest band that
       accepts 600 MHz. line_delay holds VCTRL at vwin's upper acquire tap less 15 mV.
     - tuning bench (run u2_tuning, schematic): range_low 176.3 / 102.6 / 287.5 MHz and
       range_high 962.1 / 612.1 / 1412.5 MHz (tt / ss_hot / ff_cold), met; keep window 164.6
       to 1006.8 / 96.1 to 646.4 / 268.4 to 1467.3 MHz; band_overlap 29.9 / 24.1 / 28.9 % and
       acquire_overlap 15.9 / 10.4 / 16.1 %, unchanged. Delay bench on the extracted line (run
       u2_delay): 1.205 / 1.959 / 0.793 ns against 1.5 ns, missed at ss_hot (signoff/pending
       dline:spec:line_delay and range_margin). Known answers and garbled windows in
       tests/test_tuning.py.
   * - U5
     - The extracted line listed every drawn finger as a device of its own (872 MOS against the
       schematic's 364), and the kit's model gives each such finger the gate fringe of a whole
       device, where one device with ng carries it once (cfrw divided by ng). The junctions are
       the same either way. With separate fingers the line read 1.868 ns at ss_hot against
       1.579 ns for its schematic (0.85) at twice the CPU time.
     - serious
     - The line is signed off on Magic's extraction with each drawn device's fingers merged into
       one device with ng and summed w, as, ad, ps and pd (layout/merge_fingers.py, run by
       ``make layout``, through the ``extracted`` key of signoff/dline.toml), which is how the
       kit's own standard-cell netlist writes its drawn cells. The tap-label fault's build stops
       at the GDS so that lvs:dline still judges it.
     - Finger test cell (layout/fingers.tcl, tb/fingers.cir, run u5_fingers, extracted): at
       ss_hot separate fingers carry 0.21 to 1.51 fF more drain capacitance than the merged
       device, within 0.04 fF of the fringe term, at the same current. Delay bench on the merged
       line 1.012 / 1.629 / 0.674 ns (runs u5_delay_merged, u5_dline_signoff2), 0.99 / 0.97 /
       1.02 of the schematic's speed, in 15 against 28 to 34 CPU-s a corner; line_delay still
       missed at ss_hot and pending. Tuning bench with the whole merged line (scratch): 620.4 MHz
       at ss_hot against 541.3 MHz with separate fingers (u5_tuning_merged, u5_tuning_separate).
       The fault was caught by hand in a patched clone and by signoff (u5_dline_faults).
       tests/test_merge_fingers.py. With VCTRL at the acquire window's top less 15 mV (U2) the
       merged line reads 1.055 / 1.708 / 0.697 ns (run main_delay, extracted), 0.96 of the
       schematic's speed at ss_hot.
   * - U3
     - The 20 K of drift that the acquire window leaves was held by no row, and at ff_cold it had
       0.2 mV (low side) and 0.3 mV (high side) to spare under ACQ alternation, against about
       0.25 mV sigma from the two short ladder resistors (Rloa 0.5 x 2.3 um, Rhia 0.5 x 3.0 um,
       from the kit's rppd mismatch coefficients).
     - serious
     - Rloa and Rhia drawn 1u wide and 4.82u and 6.2u long, for 0.85 and 0.75% sigma against 2.0
       and 1.7%, with every trip within 0.16 mV of the old ladder's. The vwin bench reads band
       00's line at both acquire trips at the corner's temperature and 20 K towards 27 C, and
       rows drift_margin_lo and drift_margin_hi hold each gap less 20 K at that rate and three
       sigma of the step. Read this way, band 00's fast end closes about 1.5 times as fast as the
       tuning tables gave, so the high side is missed where band 00's acquire top lies far
       above 600 MHz. Second part: 2.5u of Rtop moved into Rhia (now 1u x 11.15u), which
       raises the keep VHI trip by 12.9 / 12.5 / 13.6 mV with the acquire trips and the low
       side within 0.02 mV. Of three recorded attempts it is the one kept; lowering the acquire
       high trip by 2 mV as well missed acquire_overlap (9.50% at ss_hot), and an rsil high step
       missed range_high (588.5 MHz at ss_hot). The vwin bench's trip ramps gained 5 fF on the
       CK4 buffer input and a 22 mV alternating span to read the 30 mV step.
     - vwin bench (run u3_vwin): drift_margin_lo 2.84 / 4.44 / 1.10 mV (tt / ss_hot / ff_cold),
       met; drift_margin_hi -5.45 / +1.44 / -11.59 mV, missed at tt and ff_cold (962 and
       1412 MHz) and listed (drift_margin_hi, doc/notes/vwin-drift-high-side.md). Tuning (run
       u3_tuning): acquire_overlap 15.88 / 10.62 / 16.13%. Model parameter files from make
       model-params (runs u3_model_params), model_line_case 0% (run u3_modelline).
       Second part (schematic): drift_margin_hi 7.55 / 13.67 / 2.26 mV and drift_margin_lo
       3.08 / 4.31 / 1.72 mV (run u6_a1_final_vwin); acquire_overlap 15.38 / 10.05 / 16.14%
       and range_high 955.4 / 607.3 / 1408.8 MHz (runs u6_a1_tuning, u6_a1_tuning_ss_hot), the
       drop at ss_hot from the tuning table's points, which follow the keep top (10.62% on the
       cell before, run u6_base_tuning_ss_hot); pdcp nominal high300 and high450 within 0.2 ps
       of the cell before (runs u6_pdcp_a1, u6_pdcp_base). Model parameter files from make
       model-params (runs u6_model_params, lock cycles 26 / 28 / 24 as before),
       model_line_case 0% at tt (run u6_modelline), logic bench 103 cases and 0 failures (run
       u6_logic), start_margin 427.7 / 800.7 / 255.7 ps (run u6_startup), loop rows met with
       dj_pp_ps 0.33 / 0.75 / 1.12 ps (run u6_loop). tb/pdcp_line.toml was written again from
       the nominal pdcp runs of the raised tap (runs main_pdcp_table, main_pdcp_nom), where
       pdcp_line_table and pdcp_line_table_trips read 0.
   * - U1
     - The pdcp bench picked its bands on the keep references (ACQ low), while the search keeps
       the first band whose VCTRL lies inside the acquire window. At tt and ss_hot the row's own
       point lock300 ran in a band that a nominal die rejects (band 01 at 0.507 V, 3.6 mV under
       the acquire trip, where the search keeps band 10 at 0.565 V; band 00 at 0.462 V at
       ss_hot, where it keeps band 01 at 0.560 V), and at ff_cold lock450 ran in band 01 where
       band 10 is kept. The kept bands showed up only as the slow points, band 10 at 300 and
       600 MHz at ff_cold never ran, and each sample picked its bands from its own references,
       so one statistic could mix bands (3 of 20 tt samples ran lock450 in band 00).
     - serious
     - vwin is read with ACQ high, and the line table holds the nominal keep and acquire
       references (row pdcp_line_table_trips holds them to the nominal run within 0.1 mV).
       Every sample picks every band from the table's acquire trips and keeps the keep window's
       edges in the kept bands. Where a die whose low comparator trips 15 mV low or high keeps
       another band, that band at the same frequency is a point of its own (lock300_fast at tt
       and ss_hot, lock450_fast at tt and ff_cold, each with a row). The rows
       static_phase_error_lock300_slow and static_phase_error_lock450_slow were removed,
       because their points are now lock300 (tt, ss_hot) and lock450 (ff_cold), which the rows
       static_phase_error and static_phase_error_lock450 judge. A test holds the rows' corners
       to the points that the committed table gives.
     - pdcp bench, 20 samples a corner (run u1_pdcp_C, schematic), every point's band printed:
       static_phase_error -18.7 / +29.8, -28.8 / +28.1, -13.4 / +25.6 ps (tt / ss_hot /
       ff_cold), every point row met, the widest high300 at ff_cold (+32.0 ps); lock300_fast
       -19.1 / +26.4 and -30.4 / +22.8 ps, lock450_fast -15.7 / +24.6 and -8.0 / +25.2 ps. The
       bench takes 3,729 CPU-s against 2,829 before (run u1_pdcp_before), since tt and ff_cold
       run eight points and ss_hot five (signoff/pending pdcp_cpu). With the keep VHI tap
       raised (U3) the table moved band 00 at 450 MHz at tt to 15.13 mV below the acquire trip,
       just outside the offset budget, so lock450_fast is now a point at ff_cold only (signoff/pending
       pdcp_rule_edge).
   * - U1, CPU time
     - With every band picked on the acquire trips, tt and ff_cold run eight points a sample
       and ss_hot five, and the pdcp bench took 3,729 CPU-s over three corners against 2,829
       (run u1_pdcp_C), about 600 to 900 CPU-s over the two-core CI budget. Each point ran in a
       deck of its own, which spent about 0.85 CPU-s reading the kit and expanding the point's
       devices before its analysis.
     - medium
     - All points of a run in one ngspice process: tb/pdcp.cir holds one detector and pump,
       and each point sets its band, level and tap sources by alter before its own operating
       point and transient. Two B sources hold VCP and VCTRL at the level through the
       operating point in place of .ic, which alter cannot change. Every point keeps the
       sample's own mismatch draw, because the circuit is expanded once.
     - pdcp bench, nominal runs at three corners against the commit before (runs u7_base_nom
       and u7_pdcp_C, schematic): no point moved by more than 0.0006 ps. 20 samples a corner
       (run u7_pdcp_C): every row within 0.002 ps of u1_pdcp_C, 3,388 CPU-s against 3,729,
       and side by side with the commit before a sample took 10% less at tt and 9% less at
       ss_hot (runs u7_base_s3 and u7_loop_s3, u7_base_s3_ss and u7_loop_s3_ss). The row
       pdcp_cpu stays open. In the clean-clone two-core CI run of 4fcb44a the bench took
       3,818 CPU-s, and a coarser step limit moved the figures in the circuit's own solution
       (run e1_scratch), so it is no cut.
   * - U4
     - The supply bench could not tell a loop that never closed from one that did. With the hold
       never released it read 16.4 ps at ss_hot, under the closed 18.7 ps, and would have met
       supply_jitter. It also tied ACQ low, which left out vwin's window switching every eight
       CK4 cycles in lock.
     - medium
     - ACQ in hundel_ctrl's locked pattern (high for two of every eight CK4 cycles, read from the
       RTL) on the IP's CK4 edges, each late by the kit flop's clock-to-output delay and ramp
       from a small deck of its own, every edge checked against its CK4 edge in the run. The run
       exits non-zero unless VCTRL's 50 MHz tone over the closed periods is above 0.03 mV, scpd
       pulses UP and DN on every closed cycle, the lock error of the last period is within 8 ps
       and the drift within 3 ps, all printed as figures. The pulse count is there because a
       released VCTRL with EN never raised carries nearly the closed loop's tone through the
       supply's coupling. hundel_ctrl through d_cosim locks only after 118 ns and would cost
       about 200 CPU-s more a corner (run u4_cosim_tt), and the flop itself in the IP's deck
       cost 7 to 10% more, so neither is used.
     - supply bench (runs u4_src_tt, u4_src_ss_hot, u4_src_ff_cold): 5.67 / 18.76 / 5.65 ps
       closed, 3.44 / 16.36 / 2.74 ps held, VCTRL tone 0.119 / 0.243 / 0.132 mV against at most
       0.0003 mV held, no idle cycles, lock error +1.07 / -2.10 / +4.24 ps, met, at the CPU
       cost of ACQ tied low. Scratch copies whose hold never opens (run u4_open3_ss_hot, 16.90 ps)
       and whose EN never rises (run u4_noen3_tt, 5.62 ps) both exit 1. tests/test_supply.py.
