# Start-up bench: starting delay against the blind time

This note describes the start-up bench as it was first built, on the scpd before its EN latch. The bench now runs each band from its own operating point and primes the new start control in its blind-time trials; doc/notes/startup-blind-trials.md has the present bench and its figures.

After a comparison the detector's FB flop is set and then held in reset until some time after
the REF edge. An FB edge in that time is lost, and from then on each REF edge pairs with the FB
edge it launched, so the loop runs to minimum delay and stays there (see the note on the blind
zone). The line's delay at release, the starting delay, must therefore clear the blind time in
every band, because the search tries every band from band 00 down. We ask for 100 ps of margin.

## Bench

tb/startup.py fills tb/startup.cir and runs it in one transient with two parts side by side.

The first part is the whole IP (subckt hundel with 200 fF on every phase) at 300 MHz from a
50 ohm source with 50 ps edges. Each band in turn gets 8 ns with the clock stopped (the band
pins change in the middle of the pause), 8 clock cycles with PRE high, then PRE falls and EN
rises half a cycle after the eighth edge, and 4 more cycles run. The first FB edge after the
pause belongs to the first PH0 edge after it, so the edges are paired by count from there, and
the starting delay is FB - PH0 of the first PH0 edge after release.

The second part is a separate scpd driven through two pbufs (200 fF each) from 50 ohm sources,
with the pump, lf (PRE held high) and rbias behind it. Each trial raises the detector's EN and
sends three REF edges 2.2 ns apart with an FB edge a fixed delay after the first two, as a line
of that delay would after release. The second FB edge is the test edge. It was caught when DN is
still high 60 ps before the third REF edge. The trials step the delay from 0.45 ns to 1.45 ns in
25 ps steps, and the blind time is the shortest delay caught above the longest one lost. The
2.2 ns spacing keeps the gap from FB to REF above the ARM latency (581 ps at ss_hot).

| figure | meaning |
|---|---|
| start_delay_bXX_ps | starting delay in band XX (B1 B0) |
| start_vctrl_bXX_v | VCTRL at release in band XX |
| blind_ps | blind time, measured at the scpd pins |
| margin_ps | least starting delay over the bands, less the blind time (row start_margin, at least 100 ps) |
| cpu_s | ngspice CPU seconds |

## Results

From `signoff sim signoff/hundel.toml startup --corner C`, schematic. The tt run used an
earlier version of the bench (10 ps steps, trials from 0.40 ns to 1.50 ns in 20 ps steps) and an
lf whose tap sat 5u higher on its ladder (level 0.700 V at release), so its start delays are a
few picoseconds longer than the present lf gives.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_delay_b00_ps | 959 | 1564 | 651 |
| start_delay_b01_ps | 1663 | 2520 | 1024 |
| start_delay_b10_ps | 2283 | 3582 | 1524 |
| start_delay_b11_ps | 2956 | not measured | 1936 |
| start_vctrl_b00_v | 0.700 | 0.660 | 0.739 |
| blind_ps | 780 | 1107 | 597 |
| margin_ps (row start_margin, at least 100) | 179 | 457 (three bands) | 54 |
| cpu_s | 1624 | failed | 906 |

At ss_hot the bench failed: in band 11 the first FB edge after the pause came 14.5 ns after the
first PH0 edge, longer than the 8 ns pause, so the edges could not be paired and the script
exited non-zero. The ss_hot column was then read from the same run's table with the same
functions for the other three bands and the blind time. The pause has to grow for band 11 at
ss_hot, or the clock there has to run slower, before the row can be judged at that corner.

The blind times agree with the detector's own bench (781 ps and 569 ps at tt and ff_cold) to
within the 25 ps trial step plus the phase buffers that this bench puts in front of scpd.

Band 00 at ff_cold misses the row by 46 ps. Its starting delay is the line's shortest delay in
the window, because the start level sits just above vwin's VHI trip, and it cannot be made longer
by a lower level without letting the line start over one period for a reference near the top
of the band. The margin has to come from a shorter blind time in scpd, or from a band plan in
which band 00 is slower at ff_cold.

