# CPU time of the line benches

The tuning, spacing and supply benches each took 700 to 1250 CPU-s a corner in the clean-clone
CI. Most of it went to two things. Each of them measured vwin's trips on its own with a ramp of
0.2 to 1.0 V and back at 2 mV a CK4 cycle, which is 800 cycles and over 250 CPU-s for a small
cell. And the line decks held a step limit of 33 to 100 ps everywhere, also while the clock was
stopped or the line was idle, and swept VCTRL in 50 mV steps with every step clocked for 8 ns.
The line deck itself costs about 35 to 45 ms of CPU a time point (about 550 PSP devices), and a
600 MHz cycle with both edges in the line needs 70 to 100 time points, so the number of clocked
cycles sets the cost.

## What the benches do now

vwin's trips are found from two short ramps, each 12 mV either side of a comparator reference
(40 mV with mismatch loaded), at 2 mV a CK4 cycle, up through both references and back down
again. The references come from an operating point in the same ngspice run (tb/vwin_trips.cir),
and with nominal devices the trips lie within 0.1 mV of them. A trip found outside its fine
ramp stops the bench. The run is 62 CK4 cycles and takes about 20 CPU-s. The trips at tt are
0.4977 V and 0.6997 V, as before.

The line delay at a VCTRL step is taken from one clock edge after 8 ns with the clock stopped,
which is three of the slowest VBP time constants. The delay runs (tuning, and the delay tables
of the other benches) read only PH0 and FB, on the fast edges of the phase buffers, so they
first held a coarse step limit of 1.2 ns. Some of them stopped there with "Timestep too small",
in band 11 or just after the supply ramp, and ran through at 0.1 ns, which is the limit now.
On the cell as built the shorter limit moved band 00's top at ss_hot from 644.8 to 646.5 MHz,
the worst spacing at tt from 7.80 to 7.65 ps and band 11's gain at ss_hot from 38.1 to
30.5 ns/V, so the coarse step mostly misread the slow band. The tuning bench took 85 / 82 / 80
CPU-s against 56 / 57 / 60 (tt / ss_hot / ff_cold), and the spacing bench at tt 128 against 100
(runs range2_tuning_*_base and range2_spacing_tt_base against range_tuning_*_base and
range_spacing_tt_base, schematic). The spacing and taps runs, which read
every tap, keep a step limit of a fiftieth of the fastest period. With a fifth, the truncation error alone let the step grow on
the slow edges of bands 01 to 11, and the spacing bench at tt read 12.3 ps against 7.8 ps with
a fiftieth (band 10 at 300 MHz: 8.8 against 2.4 ps). Breakpoints from a PWL source were tried
as time marks inside the measured windows and were dropped: after every breakpoint ngspice cuts
the order to backward Euler and the step to a tenth, so each mark cost about five time points
and moved the tap rise time by 8 ps.

The tuning bench measures each band at VDD, at both window ends and at the two points of the
gain (the middle plus and minus an eighth of the window), five steps a band. The window ends
are now simulated rather than interpolated from 50 mV steps. Because the delay is convex in
VCTRL, the old interpolation put band 00's slow end too slow, which is why the overlap at tt
reads 29% now against 34% before.

The spacing bench first takes the delay of every band at three VCTRL steps over the window
(one edge a step), then finds the VCTRL of one period for each frequency that a band reaches
inside the window, with frequency interpolated linearly in VCTRL. A second run holds each of
these points, clocks five cycles at its frequency and measures the next one. The error is the
largest spacing from one eighth of the line's own delay in that cycle. The supply and taps
benches find their 600 MHz point the same way from two steps a band, band 00 first and band 01
only where band 00 does not reach one period. Their table run ends once the last step's rising
edge has left FB (Tap error and cell sigma in CI, section Run time).

## History in the line

The spacings depend on how long the line has been clocked. With the clock stopped for 8 ns and
then N cycles before the measured one, a stepped taps run at tt (nominal devices, band 00,
VCTRL 0.513 V, scaled to one period, step limit a fifth of the period) gave:

| clocked cycles before | 0 | 1 | 2 | 4 | 8 |
|---|---|---|---|---|---|
| largest spacing error (ps) | 11.25 | 9.12 | 8.17 | 6.56 | 5.21 |
| T4 rise time, 20 to 80% (ps) | 266.2 | 267.5 | 275.5 | 280.7 | 283.0 |

The tap edges slow down over many cycles, which points at the bias nodes (VBN and VBP) taking
their dynamic level under steady clocking. The benches clock five cycles before the measured
one, as the old 8 ns settling at 600 MHz did, so their spacing errors are still on the high
side of the steady state that the loop sees.

## Figures and CPU time

From `signoff sim signoff/hundel.toml BENCH --corner C -j 1` (schematic), three of these runs
at a time with 6 to 12 ngspice processes on the machine in all, so the CPU times are higher than
a run alone.

| bench: figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning: fmin_mhz / fmax_mhz / overlap_pct | 162.5 / 1006.3 / 29.1 | 93.6 / 644.8 / 23.8 | 260.3 / 1464.5 / 28.8 |
| tuning: vwin trips (V) | 0.4977 / 0.6997 | 0.4601 / 0.6556 | 0.5158 / 0.7300 |
| tuning: cpu_s | 142.6 | 137.5 | 135.5 |
| spacing: sys_err_ps (worst band and frequency) | 7.80 (11, 300 MHz) | 6.37 (00, 450 MHz) | 7.01 (11, 450 MHz) |
| spacing: cpu_s | 229.4 | 151.8 | 236.9 |
| supply: jitter_pp_ps (band) | 9.06 (00) | 18.06 (00) | 8.28 (01) |
| supply: cpu_s | 227.3 | 192.8 | 246.5 |
| div4: fmax_mhz / cpu_s | 3200 / 85.5 | 2000 / 90.7 | 4000 / 95.5 |
| taps: cpu_s a sample, mean of 20 | 29.4 | 25.0 | 54.6 |

At ff_cold the taps bench measures band 00 first and then band 01, which is why its samples
take about twice as long.

The spacing figures depend on the clocked history by a few ps. At tt, with the coarse step
limit, four warm-up cycles instead of five moved band 11 at 300 MHz from 12.27 to 9.40 ps and
band 10 at 300 MHz from 8.75 to 9.92 ps. The benches are not yet run to a settled state, which
would take many more cycles at every point.

## Taps and supply benches with the phase error and the closed loop

The taps bench now measures two edges in its one transient, 2.3 cycles apart in VCTRL, and stops
as soon as the second has left FB. Its measuring run holds about 1110 time points at tt against
850 before, with the delay table's 607 unchanged. The supply bench runs the whole IP for 129 ns
at 200 steps a period after a short calibration run, and takes vwin's references in place of its
trips. The note Tap error against the loop's static phase error and the note Supply ripple at the
last tap have the figures and CPU times of both, from runs with two benches at a time on the
machine.

## Spacing bench run ends

The spacing bench's two runs now stop once the last edge they read has left FB. The delay table
run ends 14 ns after the clock edge of its last step, band 11 at the window's bottom, whose rising
edge reaches FB about 11.7 ns after that edge at ss_hot. Before, it ran to the end of that step's
24 ns period. The measuring run ends one period and 2 ns after the last point's measured clock
edge, where it used to run two of the slowest periods past the point's last cycle. Up to the new
end both runs are what they were, so every figure and the spacing table are the same to the last
printed digit at all three corners. Pinned to one core each, side by side with the unchanged tree
(runs cpucut_c4_spacing_C_base and cpucut_c4_spacing_C_after, schematic):

| corner | CPU-s before / after | time points, table and measuring run, before / after | sys_err_ps |
|---|---|---|---|
| tt | 139.6 / 131.3 | 4144 + 6524 / 4004 + 6261 | 6.88425 |
| ss_hot | 127.0 / 115.3 | 3846 + 3133 / 3719 + 2886 | 7.05794 |
| ff_cold | 214.2 / 191.1 | 4374 + 5844 / 4236 + 5563 | 6.57103 |

The points fell by 4 to 5%, and the CPU time by more than that with the load on the machine.
