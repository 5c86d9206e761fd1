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
which is three of the slowest VBP time constants. While edges move, the truncation error sets
the time step, so the step limit is coarse (a fifth of the period). The taps bench at tt gave
the same figures within 0.7 ps with limits of a fifth, a fiftieth and a hundredth of the period.
Breakpoints from a PWL source were tried as time marks inside the measured windows and were
dropped: after every breakpoint ngspice cuts the order to backward Euler and the step to a tenth,
so each mark cost about five time points, and the figures moved by up to 8 ps in rise time.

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
only where band 00 does not reach one period.

## History in the line

The spacings depend on how long the line has been clocked. With the clock stopped for 8 ns and
then N cycles before the measured one, the taps bench at tt (nominal devices, band 00,
VCTRL 0.513 V, scaled to one period) gave:

| clocked cycles before | 0 | 1 | 2 | 4 | 8 |
|---|---|---|---|---|---|
| largest spacing error (ps) | 11.25 | 9.12 | 8.17 | 6.56 | 5.21 |
| T4 rise time, 20 to 80% (ps) | 266.2 | 267.5 | 275.5 | 280.7 | 283.0 |

The tap edges slow down over many cycles, which points at the bias nodes (VBN and VBP) taking
their dynamic level under steady clocking. The benches clock five cycles before the measured
one, as the old 8 ns settling at 600 MHz did, so their spacing errors are still on the high
side of the steady state that the loop sees.

## CPU time

Runs from `signoff sim signoff/hundel.toml BENCH --corner C` (schematic) with other ngspice
processes running on the machine, so these figures are higher than a run alone.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning | | | |
| spacing | | | |
| supply | | | |
| taps, a sample | | | |
