# Start bench run time

The start bench (tb/start.py) restarts scpd 167 times at 600 MHz with EN stepped over one
period in 10 ps steps and counts the restarts whose first pump pulse is not DN (row
start_race). It used 1800 to 1900 CPU seconds a corner in the clean-clone CI run and more
than 33 minutes of wall time at ff_cold. It now simulates 463 periods instead of 736, on about
half the Newton iterations a period.

## Where the time went

ngspice spent 92% of its analysis time loading the matrix, which is the PSP device evaluation
of about 400 transistors (338 of them in scpd), so the run time follows the number of Newton
iterations. Matrix factoring and solving took under 6%. The table compares scratch copies of
the bench, each with 20 restarts (107 ns) at tt, run while about 12 other ngspice processes
shared the machine. Schematic, nominal devices.

| taps | tmax | timepoints | iterations | CPU |
|---|---|---|---|---|
| 0, 7, 8, 9 as PWL ramps (the old deck) | T/50 | 7982 | 29474 | 172 s |
| 0 and 8 as PWL ramps, 7 and 9 held low | T/10 | 4911 | 21317 | 130 s |
| 0 and 8 as shaped sines, 7 and 9 held low | T/20 | 3344 | 17726 | 106 s |
| 0 and 8 as shaped sines, 7 and 9 held low | T/40 | 3900 | 18207 | 108 s |
| 0 and 8 as shaped sines, 7 and 9 held low | T/10 | 3329 | 18331 | 110 s |

Every PWL corner is a breakpoint, after which ngspice cuts the step to a tenth and grows it
back. Four ramped taps put sixteen of them in each cycle. The rest of the iterations come
from scpd itself, whose dummy flops, flag flops and latches switch on every REF and FB edge
whether EN is high or low, so tmax hardly matters once the breakpoints are gone. The
timepoints were as dense with EN low as with EN high (27 and 23 a nanosecond).

## Changes

- The FB delay sweep that gave `blind_time_ps` is gone (151 of the 736 periods). No row used
  it, and the start-up bench measures the blind time for start_margin itself.
- The line delay is fixed in the EN sweep, so taps 0 and 8 are sines shaped by tanh to 280 ps
  edges (20 to 80%), the same as the 470 ps ramps, with no breakpoints.
- PH7 and TAP9 reach only the flag flops and are held low, which also removes two pbufs.
- Each restart is two periods with EN high and 125 EN steps (0.75 of a period) with EN low,
  so EN's phase moves by 125 steps a restart and, 167 being prime, takes every step once. EN
  was low for one and a half periods before.
- tmax is T/20.

The pump and filter stay as the detector's load. They are 51 of the 409 transistors.

EN high for two periods is needed. The first DN after EN came up to 2.83 ns (1.70 T) after EN
at tt and 2.98 ns (1.79 T) at ss_hot, when EN arrives just after FB falls and the latch waits
for the next FB high phase. EN low must cover the stray UP pulse that a REF edge can set while
ARM's reset is on its way after EN falls: its rising edge must come before EN rises again, or
the next restart counts it. With 0.75 of a period low, the latest stray UP rose 657, 910 and
498 ps after EN fell (tt, ss_hot, ff_cold), at least 336 ps before the next EN edge.

## Results

`signoff sim signoff/hundel.toml start --corner C`, schematic, nominal devices, the three
corners run at once. CPU depends on the load from other benches, so the count of other ngspice
processes is given.

| corner | bad starts of 167 | latest first DN after EN | CPU | wall time | other ngspice processes |
|---|---|---|---|---|---|
| tt | 0 | 2.831 ns | 460 s | 9.8 min | about 10 |
| ss_hot | 0 | 2.983 ns | 439 s | 9.5 min | about 10 |
| ff_cold | 0 | 2.718 ns | 530 s | 11 min | about 10 |

With EN low for a whole period (506 periods) the same bench gave 0 bad starts at every corner
in 797, 525 and 647 CPU seconds under a similar load. The bench's time-out is now 30 minutes.
No run was made with the machine otherwise idle, so the CPU a corner alone is not measured.

## EN as a B source

EN's PWL source put four breakpoints on every restart, 668 in the run, and ngspice cut its step
to a tenth after each. EN now comes from a B source that follows the same points in time
(`time_source` in tb/start.py), which sets no breakpoint. At tt, on two pinned cores beside one
other ngspice process, the bench took 214 CPU-s before and 199 after (runs
cicost_start_tt_before and cicost_start_tt_after, schematic), with 0 bad starts of
167 in both. The latest first DN moved from 2.710 to 2.718 ns, because the EN ramp's corners are
no longer time points and the crossing of EN that each restart is timed from shifts by a few ps.
The flags bench takes its four tap ramps the same way.
