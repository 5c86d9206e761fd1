# EN released ARM ahead of the FB flop

In the first scpd, EN went straight to ARM's reset, while the FB flop's reset was the and2 of the
PFD reset and EN, one gate later. An FB edge that arrived in the 60 to 110 ps between the two
releases set ARM but not DN. The REF flop was then released with DN low, so the next REF edge set
UP and the FB edge after it closed the comparison. From then on every REF edge was paired with
the FB edge that it launched, UP led by the line delay in every cycle and VCTRL ran to the rail.
EN comes from the logic on CK4, so its phase against FB is fixed for a given frequency and corner,
and a start that hits the gap hits it again on every restart.

## Fix

EN now passes through a latch that is transparent while FB is high (sg13g2_dlhrq_1, reset by EN).
Its output ENS releases ARM through an and2 of the same kind and input pin as the FB flop's reset
gate, so both flops leave reset within a few picoseconds of each other, and only while FB is high
or just after it falls. The next FB rising edge is then at least about half a period away, so no
FB edge can fall between the two releases. REF carries a dummy latch gate to keep the loads of
REF and FB equal. The reset path of the comparison (nand2 and the two and2 gates) is unchanged.

## Start bench

The start bench has since lost its FB delay sweep and runs shaped taps; doc/notes/detector-start-bench-time.md has the present deck and its run times. The figures below are from the deck described here.

tb/start.py drives taps 0, 7, 8 and 9 from 470 ps ramps through 100 ohm into their own pbufs, with
200 fF on PH0 and PH7 and the 11.5 um MIM dummies on FB and tap 9, as in the hundel level. scpd is
loaded by the pump (unbiased, which keeps its switch gates as a load and makes the run about five
times faster) and the filter. EN comes from a kit buf_1. At 600 MHz the FB delay is the corner's
starting delay, and EN is released 167 times in one transient, each time two periods high and
about one and a half periods low, with its phase against REF moved by T/167 (9.98 ps) each time.
A start is bad when the first pump pulse after EN is UP or when no pulse comes. A second sweep in
the same transient steps the FB delay in 10 ps over 100 ps either side of the blind time and
gives `blind_time_ps`, the shortest delay from which the FB edge after the first comparison is
always caught.

| cell | corner | EN low | bad starts of 167 | EN phase after REF (at the source) | blind time | run |
|---|---|---|---|---|---|---|
| first scpd | tt | half a period | 8 | 918 to 988 ps | not run | tb/start.py --race-only |
| latched ENS | tt | half a period | 0 | | 791 ps | signoff sim start, tt |
| latched ENS | ss_hot | half a period | 3 | 609 to 629 ps | 1100 ps | signoff sim start, ss_hot |
| latched ENS | ss_hot | one and a half periods | 1 | 0 ps | not run | tb/start.py --race-only |
| latched ENS | ff_cold | half a period | 0 | | 579 ps | signoff sim start, ff_cold |

All runs are schematic, nominal devices. The first scpd fails at tt exactly where EN reaches the
pins 20 to 90 ps before FB, which is the gap between the two releases.

The three ss_hot failures with the latched ENS are not the race. In each, the restart before had
left DN set and a comparison open when EN fell. ARM's reset then takes about 0.6 ns at ss_hot to
arrive (latch reset, and2, flop reset-to-Q), and a REF edge 0.46 ns after EN fell set the REF
flop, so an UP pulse of about 140 ps came out just after EN rose again. The logic holds EN low for
whole CK4 cycles on a restart, so this needs EN low for under a period, which only the bench gave.
The bench now holds EN low for one and a half periods.

In the ss_hot run with the longer low time, the one bad start was the first restart of the
transient, released before FB had pulsed at all. Its first DN came 3.65 ns after EN, after EN
had fallen again, because the first FB pulse only opened the latch. In every later restart the
first DN comes within half a period plus one period plus the flop delay (2.9 ns at ss_hot), under
the two periods that EN stays high. The bench now lets FB pulse twice before the first restart.
Neither bench change has been rerun at the three corners.

