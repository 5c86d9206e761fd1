# Start bench run time

The start bench (tb/start.py) restarts scpd 167 times at 600 MHz with EN stepped over one
period in 10 ps steps and counts the restarts whose first pump pulse is not DN (row
start_race). It used 1800 to 1900 CPU seconds a corner in the clean-clone CI run and more
than 33 minutes of wall time at ff_cold. It now simulates 506 periods instead of 736, on about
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
- Each restart is two periods with EN high and one with EN low plus one EN step (was one and
  a half low). EN steps one 10 ps step a restart instead of walking the period in halves.
- tmax is T/20.

The pump and filter stay as the detector's load. They are 51 of the 409 transistors.

EN high for two periods is needed. The first DN after EN came up to 2.83 ns (1.70 T) after EN at
tt and 2.98 ns (1.79 T) at ss_hot, when EN arrives just after FB falls and the latch waits for
the next FB high phase. EN low for one period covers the stray UP pulse that a REF edge can set
while ARM's reset is on its way after EN falls. At tt these came up to 672 ps after EN fell.

## Results

`signoff sim signoff/hundel.toml start --corner C`, schematic, nominal devices. CPU depends on
the load from other benches, so the count of other ngspice processes is given.

| corner | bad starts of 167 | latest first DN after EN | CPU | other ngspice processes |
|---|---|---|---|---|
| tt | 0 | 2.834 ns | 797 s | about 9 |
| ss_hot | 0 | 2.981 ns | 525 s | 4 to 6 |
| ff_cold | 0 | 2.715 ns | 647 s | 7 to 11 |

The runs took 16.5, 9 and 11.5 minutes of wall time. The bench's time-out is now 30 minutes.
No run was made with the machine otherwise idle, so the CPU a corner alone is not measured.
