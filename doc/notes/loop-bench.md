# Closed-loop bench

tb/loop.py runs the whole IP (subckt hundel, instance x1) at 600 MHz with hundel_ctrl in the
loop. The deck is tb/loop.cir; the script fills in the corner, the times and a small stimulus
file with RSTB and the register bus. The bench works in four steps, all in its own run folder:

1. It builds hundel_ctrl as a d_cosim library with vlnggen from rtl/ (folder cosim). A failed
   build fails the bench.
2. It takes the fitted model (model_params.txt) from the model bench. At tt, ss_hot and ff_cold
   it reads tests/cases/model_params_CORNER.txt, which the model bench wrote at that corner, and
   the bench prints `params_from_case = 1`. The first line of its model_params.txt names that
   file and the model bench run it came from. The model and modelline benches measure the same
   blocks at the same corner in every CI run, and their rows model_params_case and
   model_line_case fail when their results and the file differ, so the loop bench need not
   measure them again. A missing or unreadable file at one
   of these corners fails the bench. vwin's VLO and VHI trips from the file are the control
   window of the lock decision, and the fitted line and trips give the band that the search
   should keep.

   At any other corner (the crossings) it runs the model bench's block benches through
   `model.measure_blocks` and prints `params_from_case = 0`. The line deck then runs only in
   bands 00 and 01 (LINE_BANDS), the bands that the search can keep at 600 MHz, and the
   parameter file gives bands 10 and 11 a copy of band 01's table, which no run of the loop
   bench reads (its model runs stay in the logic's band). When the reference lies in neither
   band's window, the blocks are measured again with every band, and a lock in a band that was
   not measured fails the bench. The model's input and buffer delays are means over the
   measured rows, so at tt they are 370 and 231 ps against 454 and 240 ps over four bands.
   They delay PH0 and FB alike and moved agree_err_pct by 0.02 %.
3. It runs the transistor loop with the logic acting, then a phase step.
4. It runs the model's step response at the held VCTRL and the logic's band and compares.

## Transistor run

CKIN comes from a 50 ohm source with 50 ps edges, VDD from the corner supply through 1 ohm
(ramped over the first nanosecond), and each of PH0 to PH7 carries 200 fF. RSTB is released
after four cycles. From then on the logic drives PRE, EN, B1 and B0 through dac bridges with
50 ps edges, clocked by the loop's own CK4 and reading VLO, VHI, LONG, SHORT and PH[7:0]
through adc bridges. Both bridge types have their delays set in the deck (10 ps in, 50 ps
out), because XSPICE defaults them to 1 ns.

By default the logic searches from band 00, exactly as on silicon. `--band` (or a corner listed
in FORCED_CORNERS, which is ff_cold) writes force, band, restart and enable into the control
register once after reset, so the logic precharges again and releases in that band.
`--search` lets the logic search at every corner, FORCED_CORNERS included. The bench prints
`band_forced` so that a forced run can't pass as a searched one.

The held cycles and the step follow the logic's own LOCK rather than a fixed time. LOCK runs
down a chain of 17 XSPICE flops on CK4, so 68 reference cycles after LOCK rises a flop on the
reference's falling edge (delayed by T/4, so in the low phase) switches the reference from its
early to its late pulse source, which is 25 ps later. The next rising edge is the first late
one. The 64 cycles just before it are the held cycles, and the last 8 of them are the base of
the step. A chain of 36 flops on the early reference ends the transient with `stop when` on
the 36th reference edge after the step, two cycles after the last edge that the step response
reads. The stop
time on the tran card only bounds a run in which LOCK never comes. For a searched run it allows
one precharge and one band time for every band that the search leaves before the one the
fitted model picks. It allows one band more when the reference lies within 10% of that band's
slow end, where the transistor line can still show VLO at the decision, and all four bands when
the fit picks none.

The whole run uses trap with a step of at most T/100 and ngspice's usual trtol of 7, which
the deck keeps with `set xtrtol=7` (see the CPU section).

## Phase error and pairing

The phase error of cycle n is e[n] = t(FB, n) - t(PH0, n + 1), with t the 50% rising
crossing, so e is negative while the line is short. Edge n of FB is the one launched by PH0
edge n. We pair edges by count from the first PH0 edge after the logic's last release before
LOCK, where the line is still under one period, and never by nearness. A line that has grown
to two periods then shows e near +T and a period count of 2, instead of looking locked.

The step response uses the same e[n], exactly as the model's phase_step does. If PH0 edge k
is the first one launched by a late reference edge, the window is e[k - 1] to e[k + 32], with
the mean of e[k - 9] to e[k - 2] taken off, so e[k - 1] is close to minus the step.

## Figures

| figure | meaning |
|---|---|
| locked | 1 when the loop is locked over the held cycles (next row), the logic's LOCK is high at every held REF edge, and B1 B0 do not change over them |
| loop_locked | the loop alone: e spreads by under 1% of T, its mean is within T/8, VLO and VHI are low at every held REF edge, VCTRL stays between vwin's trips from the run's own vwin bench, and the line holds exactly one period |
| logic_lock, logic_band | the logic's LOCK (1 when high through the held cycles) and its band code over them |
| params_from_case | 1 when the model came from the committed parameter file of the corner, 0 when the bench measured its blocks |
| band_forced, expected_band | 1 when the band was written into the register; the band that the search should keep by the fitted model |
| logic_lock_cycles | reference cycles from the last release to the rise of LOCK |
| settle_cycles | reference cycles from the last release to the first held one |
| spe_ps, dj_pp_ps | mean and peak-to-peak of e over the held cycles |
| power_mw | mean of V(VDD pin) times the supply current over the held cycles |
| spacing0_ps to spacing7_ps, tap_sys_err_ps | PH1 - PH0 up to FB - PH7 over the held cycles, and the largest distance of one from T/8 |
| slew0_ps to slew8_ps | 20% to 80% rise time at the pbuf inputs t0 to t8 |
| long_release, short_release, long_lock, short_lock | LONG and SHORT half a cycle after the third REF edge after release, and after the last held cycle |
| vctrl_v, window_low_v, window_high_v | mean VCTRL over the held cycles, and vwin's trips |
| cycles_to_lock | first cycle after release from which e stays within 1% of T of its held mean |
| start_delay_ps | line delay FB - PH0 of the first cycle after release |
| step_ps, agree_err_pct | the reference step, and the largest difference of the transistor and model step responses over 33 cycles as a share of it |
| cpu_s | CPU seconds of the script and everything it ran (block benches, Verilator, ngspice, model) |

Any failed simulation, failed build or unreadable result makes the script exit non-zero, and
so does a run that ends before the step response is in. loop_cycles.txt in the run folder
keeps e and VCTRL per cycle, loop_step.txt the two step responses, and
`python3 tb/plot_lock.py OUT.png --dir RUN` draws the lock transient with the step marked.

## Results at 600 MHz

The tt, ss_hot and ff_cold columns below are runs on the schematic searched from band 00 by
the logic (none forced), T/200 at most, with 25 ps steps. At ff_cold the search leaves band 00
on VLO and locks in band 01. The committed bench writes band 01 at ff_cold instead (see
loop-forced-band-address.md), and that forced run gave the same figures as a searched one on
the same cells, in 1568 against 1964 CPU-s. ss_hot is one `signoff sim signoff/hundel.toml loop --corner ss_hot`
run. The tt column is `tb/loop.py --params` on the model parameters that the block benches of
a tt `signoff sim` run had written before that run hit the bench's old 30-minute limit, with
that run's header and cells. The ff_cold column is `tb/loop.py --params
tests/cases/model_params_ff_cold.txt` (an earlier model bench fit at ff_cold), with a header of
the ff_cold corner models. agree_err_pct and model_nonlinearity_pct are from the present
script's analysis of each run's loop.txt, which steps the model from its own lock (see
loop-model-step.md). cpu_s was taken with 8 to 11 other processes on the 8 cores.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, logic_lock, logic_band | 1, 1, 00 | 1, 1, 00 | 1, 1, 01 (00 first, left on VLO) |
| logic_lock_cycles, cycles_to_lock | 52, 23 | 44, 11 | 56, 29 |
| spe_ps, dj_pp_ps | -22.9, 0.14 | -32.3, 0.62 | -18.3, 0.23 |
| power_mw | 5.57 | 4.98 | 7.60 |
| start_delay_ps, tap_sys_err_ps | 963, 7.70 | 1494, 10.15 | 978, 3.29 |
| vctrl_v (window) | 0.543 (0.497 to 0.700) | 0.621 (0.460 to 0.657) | 0.567 (0.516 to 0.730) |
| agree_err_pct, model_nonlinearity_pct | 4.5, 0.1 | 15.4, 15.4 | 2.0, 0.35 |
| cpu_s | 2080 (loop only) | 2215 (blocks and loop) | 3620 (loop only) |

## Results with trtol kept at 7

These are `signoff sim signoff/hundel.toml loop --corner CORNER -j 2` runs of the present
bench on the schematic, pinned to two cores. tt and ss_hot are searched from band 00 and
ff_cold is forced to band 01. The before columns ran at T/200 with trtol at 1, the tt one with
the acquire window (lead_loop_tt), the ss_hot and ff_cold ones before it was added
(cicost_loop_ss_hot_after, cicost_loop_ff_cold_after). The after columns are the first loop
runs on the acquire window at ss_hot and ff_cold (cutloop_tt_after, cutloop_ss_hot_after,
cutloop_ff_cold_after).

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| locked, logic_band | 1, 00 | 1, 00 | 1, 00 | 1, 00 | 1, 01 | 1, 01 |
| logic_lock_cycles, settle_cycles | 52, 57 | 52, 57 | 44, 49 | 48, 53 | 52, 57 | 52, 57 |
| cycles_to_lock | 19 | 19 | 11 | 11 | 23 | 22 |
| spe_ps | 1.149 | 1.428 | -2.269 | -2.182 | 4.307 | 4.031 |
| dj_pp_ps | 0.184 | 0.150 | 0.271 | 0.415 | 0.086 | 1.127 |
| power_mw | 5.629 | 5.633 | 5.013 | 5.016 | 7.680 | 7.688 |
| tap_sys_err_ps | 4.49 | 4.69 | 8.22 | 8.06 | 1.06 | 1.47 |
| vctrl_v | 0.5405 | 0.5405 | 0.6139 | 0.6139 | 0.5644 | 0.5645 |
| start_delay_ps | 964.0 | 965.1 | 1495.4 | 1496.5 | 899.0 | 899.8 |
| agree_err_pct | 4.19 | 4.94 | 11.50 | 10.53 | 1.55 | 5.77 |
| model_nonlinearity_pct | 0.340 | 0.340 | 8.381 | 8.380 | 0.035 | 0.050 |
| cpu_s | 1133 | 903 | 1091 | 862 | 1653 | 975 |

At tt, where both runs share the acquire window and the fit, every count of cycles is the
same, and the edge figures move by 0.3 ps at most (spe_ps by 0.28 ps, tap_sys_err_ps by 0.20
ps, start_delay_ps by 1.1 ps). agree_err_pct moved from 4.19 to 4.94 %, that is by 0.19 ps of
the 25 ps step. At ss_hot and ff_cold the before runs predate the acquire window, so these
pairs mix the two changes. At ss_hot LOCK came four cycles later, and dj_pp_ps rose from 0.27
to 0.42 ps. At ff_cold dj_pp_ps rose from 0.09 to 1.13 ps and agree_err_pct from 1.55 to 5.77 %,
against the rows' 8 ps and 20 %. The ff_cold phase error after LOCK is flat except for a burst
of about +-0.7 ps every 32 cycles, with VCTRL moving by up to 90 uV in the same cycles, while
PRE, EN, B1, B0, LOCK, VLO, VHI, LONG and SHORT stay put. The tt run before, at T/200 with trtol
at 1, shows the same 32-cycle burst on VCTRL (about 60 uV), and the ff_cold run before the
acquire window shows none, so the burst comes with the acquire window rather than with the
step control. hundel_ctrl holds ACQ high for the last two of every eight CK4 cycles while
locked, which matches the burst's period and its two kicks 8 cycles apart. ACQ is not saved in
the run, so that match is read from the RTL.

The block benches took 178 and 175 CPU-s in the tt and ss_hot runs after against 141 and 138
before, with the same decks, which we put down to a more loaded machine. The transistor run at
tt went from about 990 to about 725 CPU-s.

## Results with the committed model

From this version the bench takes the model at tt, ss_hot and ff_cold from the committed
parameter files (step 2). The runs below are `signoff sim signoff/hundel.toml loop --corner
CORNER -j 1`, two at a time on two pinned cores (lp_loop_tt, lp_loop_ss_hot and lp_loop_ff_cold,
schematic), against the runs with the bench's own block benches in the section above
(cutloop_tt_after, cutloop_ss_hot_after, cutloop_ff_cold_after).

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| params_from_case | | 1 | | 1 | | 1 |
| locked, logic_band, band_forced | 1, 00, 0 | 1, 00, 0 | 1, 00, 0 | 1, 00, 0 | 1, 01, 1 | 1, 01, 1 |
| logic_lock_cycles, cycles_to_lock | 52, 19 | 52, 19 | 48, 11 | 48, 11 | 52, 22 | 52, 22 |
| spe_ps | 1.428 | 1.428 | -2.182 | -2.182 | 4.031 | 4.031 |
| dj_pp_ps | 0.150 | 0.150 | 0.415 | 0.415 | 1.127 | 1.127 |
| power_mw | 5.633 | 5.633 | 5.016 | 5.016 | 7.688 | 7.688 |
| tap_sys_err_ps | 4.69 | 4.69 | 8.06 | 8.06 | 1.47 | 1.47 |
| vctrl_v | 0.5405 | 0.5405 | 0.6139 | 0.6139 | 0.5645 | 0.5645 |
| agree_err_pct | 4.94 | 4.96 | 10.53 | 10.52 | 5.77 | 5.77 |
| model_nonlinearity_pct | 0.340 | 0.360 | 8.380 | 8.354 | 0.050 | 0.058 |
| cpu_s | 903 | 688 | 862 | 657 | 975 | 772 |

The transistor run is unchanged, because vwin's trips in the file are the same as those the
bench measured, and so are the band choice and the forced band at ff_cold. Only the model
comparison moved, by 0.03 % of the step at most. The file's line delays come from all four
bands, so the model's input and buffer delays are the four-band means (454 and 240 ps at tt)
rather than those of bands 00 and 01 (370 and 231 ps). Both delays shift PH0 and FB alike.
The cpu_s of the runs after fell by 203 to 215 CPU-s a corner, a little more than the 175 to
178 CPU-s that the block benches took at tt and ss_hot in the runs before. The rest is within
the few percent by which the load on the machine moves a run.

## CPU time

ngspice lowers trtol from 7 to 1 in any circuit that holds XSPICE devices, and this deck holds
the logic, its bridges and the flop chains. With trtol at 1 the truncation error check alone
asks for about 180 steps a cycle, which is why the maximum step hardly mattered before: two tt
runs of the first version of this deck (parameters from tests/cases/model_params_tt.txt,
schematic, T/50 and T/200 as the maximum step, run side by side with about eight other ngspice
processes on the machine) kept the same pace, 17.7 and 17.9 CPU-minutes after the same wall
time, when both were stopped. At T/200 the whole tt run took 243 accepted points a cycle (run
lead_loop_tt).

The deck now sets `xtrtol=7`, so trtol stays at 7. The steps on the edges then grow, and the
maximum step of T/100 sets most of them, at about 125 points a cycle (run cutloop_tt_after).
The first 45 ns of the tt deck (reset and precharge, scratch runs side by side on two cores)
show where the time goes:

| trtol | maximum step | accepted points | rejected points | Newton iterations | CPU-s |
|---|---|---|---|---|---|
| 1 | T/200 | 6419 | 433 | 23912 | 120.6 |
| 7 | T/200 | 6094 | 0 | 21445 | 111.8 |
| 7 | T/100 | 3440 | 66 | 13314 | 78.1 |

Nine tenths of the analysis time is the matrix load, that is the PSP devices, so the CPU
follows the Newton iterations. reltol 2e-3 on top of trtol 7 at T/200 gave no saving (125
CPU-s). The figures that this change moves are listed in the results at the end of this note.

Note that this is fewer steps than the 200 a cycle that we otherwise take for jitter. The ripple
figure is read from edge crossings, whose steps trtol sets, and at ss_hot the same code at T/200
and at T/100 gave dj_pp_ps 0.298 and 0.415 ps (runs cutloop_ss_hot_before and
cutloop_ss_hot_after, schematic), against the row's 8 ps. Random jitter is not taken from this
bench.

Forcing T/200 only inside a
window with PWL breakpoints costs more than it saves, because ngspice cuts the step to a tenth
of the gap after every breakpoint (a two-pole RC test gave 703 points a cycle for breakpoints
T/200 apart). The first 50 ns of the tt deck took 364 CPU-s with KLU, 330 CPU-s without it
and with zero-delay input bridges, and 326 CPU-s with PH[7:0] tied off, all on the same loaded
machine, so neither the solver nor the bridges are worth changing.

At tt, ss_hot and ff_cold the bench runs no block bench, which saves about 200 CPU-s a corner
(section Results with the committed model). The block decks still run at the crossings.

The bench therefore saves time by running no cycle that it does not need. The held cycles
start four cycles after LOCK, the step follows them at once, and the run stops on the 36th
reference edge after the step. What is left is set by the logic: reset and precharge (8 CK4
cycles), acquisition, the 8 CK4 cycles of good flags that LOCK needs, 64 held cycles and 33
step cycles.

The run used to end on a chain of ten flops on CK4, 36 to 40 cycles after the step, depending on
where the step fell against CK4. At tt that left 4.4 cycles after the last PH0 edge that the
step response reads (run cpucut_c2_loop_tt_base). The chain now runs on the early reference and
ends the run on its 36th edge after the step, 2.1 to 2.2 cycles after that PH0 edge. Every time
point up to the last few is the same as before, so every figure is the same to the last digit.
The runs below were made side by side on two pinned cores, base on one and the new chain on the
other (runs cpucut_c2_loop_C_before and cpucut_c2_loop_C_after, schematic):

| corner | time points before | time points after | CPU-s before | CPU-s after |
|---|---|---|---|---|
| tt | 25,414 | 25,142 | 972 | 921 |
| ss_hot | 25,612 | 25,331 | 754 | 745 |
| ff_cold | 28,443 | 28,160 | 1152 | 1089 |

Two cuts of the reference's breakpoints were tried and dropped. Starting the late train only a
CK4 cycle before the earliest step that the logic allows (132 cycles in) removed its four
breakpoints a cycle, 25 ps from the early train's, before the step. The tt run then took 23,813
time points against 25,414, but spe_ps moved from 1.43 to 1.91 ps and dj_pp_ps from 0.33 to
1.42 ps (run cpucut_c2_loop_tt_c against cpucut_c2_loop_tt_base), because the short steps after
those breakpoints also resolved the clock's edges. Both trains as B sources of time, with no
breakpoints at all, would resolve the edges less still, and that run was stopped (cpucut_c2_loop_tt_b).

## Behavioural loop

`python3 tb/loop.py --behavioural` runs the same deck on tb/behavioural.spice, which holds
stand-ins for the nine leaf cells with their real port orders. When SIGNOFF_HEADER is unset it
writes its own tt header (mos_tt, res_typ, cap_typ, 27 C, 1.2 V), and its run folder is
build/loop-behavioural unless `--dir` is given. It runs no block benches, so it makes no
model comparison unless `--params` names a parameter file, and its control window is the
behavioural vwin's 0.50 and 0.70 V. The kit standard cells are included beside the
behavioural cells because spice/dline.spice uses kit inverters as OUTN dummies. `--line` points
at another dline level.

| cell | model |
|---|---|
| dcell | node currents follow (VBN - 0.30)^1.5 for pull-down and (VDD - VBP - 0.30)^1.5 for pull-up, divided by 1, 2, 3, 4 with the band. 125 ps a cell in band 00 at VCTRL = 0.70 V |
| rbias | VBN = VCTRL, VBP = VDD - VCTRL, IB sinks 50 uA at VBN = 0.60 V with the same law |
| cp | IB into 1 kohm from VDD, pump current IB times 1, 1/2, 1/3, 1/4 |
| lf | C1 = 1.5 pF, R2 = 2 kohm, C2 = 0.5 pF. PRE pulls both nodes to 0.75 V through 1 kohm |
| scpd | XSPICE flops, clock-to-Q and reset 100 ps, 200 ps in the reset AND, start control as in the transistor cell |
| vwin, div4 | XSPICE flops on CK and CK4, window 0.50 V and 0.70 V |
| ckin, pbuf | current-limited drivers, about 40 ps edges from ckin and 50 ps into 200 fF from pbuf |

## Behavioural results at tt

These come from the earlier bench, in which sources drove PRE, EN and the band, with behavioural cells with the standalone tt header at the default step of T/200.
The first three rows used a bare ten-cell dline level of the same port order (no dummies or
wire loads), and the band 00 row was run before the 1 Gohm node shunt was added. The last row
used spice/dline.spice.

| run | locked | spe_ps | dj_pp_ps | VCTRL (V) | cycles_to_lock | power_mw | tap_sys_err_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| band 01, 600 MHz | 0 | -0.04 | 6.8 | 0.781 (VHI set) | 31 | 2.81 | 1.9 | 47 |
| band 01, 450 MHz | 1 | 1.70 | 2.0 | 0.697 | 27 | 2.29 | 1.8 | 49 |
| band 00, 600 MHz | 0 | -1307 | 4.8 | 1.140 | -1 | 2.50 | 165 | 50 |
| band 01, 600 MHz, spice/dline.spice | 0 | 0.35 | 5.6 | 0.821 (VHI set) | 26 | 2.85 | 1.8 | 60 |

At 600 MHz band 01 the loop acquires cleanly but settles above the window, and band 00 never
leaves minimum delay. Both are explained in loop-band01-window.md and loop-blind-zone.md. The
behavioural power only counts the charging currents of the stand-ins and says nothing about
the transistor budget.

The behavioural lf now precharges VCP and VCTRL to 0.75 V, as the transistor lf does, instead of
VDD. With that, `make loop-behavioural` (band 00, 600 MHz, tt header) locks: locked 1, spe_ps
-0.96, dj_pp_ps 0.58, VCTRL 0.628 V, settled in 13 cycles from a starting delay of 1075 ps, in
72 CPU-s.
