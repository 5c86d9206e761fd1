# Start-up bench on the latched start control

The start-up bench (tb/startup.py) compares the line's starting delay in every band with the
detector's blind time (row start_margin, at least 100 ps). After scpd began to pass EN only
while FB is high, its blind-time trials saw every test edge, because the first FB edge of a
trial only opened the latch and the detector armed one edge later than the trials assumed. The
bench stopped at every corner with "the trials must hold both a lost and a caught edge". It
also stopped at ss_hot in band 11, where its pairing of PH0 and FB edges after an 8 ns clock
pause broke down.

## Starting delay

Each band now has its own run of tb/startup.cir. The IP (hundel, 200 fF on every phase) starts
from its operating point with the clock stopped, PRE high and EN low, so its line holds no
edge and the first FB edge belongs to the first PH0 edge. The 300 MHz clock from 50 ohm with
50 ps edges then gives four edges with PRE high, PRE falls and EN rises half a cycle after the
fourth, and two more edges follow (three in bands 10 and 11). The starting delay is FB - PH0 of
the first PH0 edge after release, paired by count. Starting at the operating point also puts
VCTRL at the precharge level without waiting for the filter's precharge time constant (10 to
26 ns).

The band 11 run at ss_hot shows what broke before. Its first FB edge came 4.43 ns after the
first PH0 edge and the delay settled to 4.26 to 4.27 ns by the third edge, so the 14.5 ns seen
with the old pause was an edge count thrown off by the band change during the pause, not a
slow line.

VCTRL starts at the filter's DC precharge level and moves about 2 mV lower in the first cycles,
as the running line and the comparators pull on it (0.6660 to 0.6638 V in band 00 at ss_hot).
The steps shrink by about half each cycle, so the level at release is within about 1 mV of
where it would settle. The line delay then still moves by up to 7 ps a cycle (band 01 at
ss_hot), always upwards, so the starting delays here can be about 10 ps short of settled, which
errs on the side of a smaller margin.

## Blind time

tb/startup_blind.cir holds scpd behind two pbufs (200 fF and the FB dummy MIM), with the pump,
the filter held at its precharge level and rbias behind it. Each trial gives scpd the edges
that the line gives it at release at 300 MHz, with pulses half a period wide:

1. EN rises, then a priming FB edge 0.5 ns later lets EN through the latch.
2. One period later the next FB edge arms the detector and sets DN.
3. A REF edge one period minus the trial's delay after that ends the first comparison.
4. The test FB edge follows that REF edge by the trial's delay.
5. DN is read 0.8 ns after the test edge: high means the edge was caught.

EN then stays low for 1 ns before the next trial. The delays step by 25 ps over 150 ps either
side of the model bench's blind time for the corner (825, 1180 and 572 ps). If the trials do
not hold both a lost and a caught edge the bench stops. FB is low when the comparison is reset,
as it is at 300 MHz for every delay in the trials.

## Results

`signoff sim signoff/hundel.toml startup --corner C`, schematic, nominal devices. Delays are at
the scpd pins.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_delay_b00_ps | 950 | 1506 | 644 |
| start_delay_b01_ps | 1472 | 2416 | 960 |
| start_delay_b10_ps | 2046 | 3391 | 1327 |
| start_delay_b11_ps | 2672 | 4274 | 1698 |
| start_vctrl_b00_v | 0.709 | 0.663 | 0.743 |
| blind_ps (last lost, first caught) | 825 (800, 825) | 1137 (1111, 1137) | 620 (595, 620) |
| margin_ps (start_margin, at least 100) | 125 | 369 | 24 |
| cpu_s | 351 | 277 | 372 |
| wall time | 6 min | 5 min | 6.5 min |
| other ngspice processes | 4 to 6 | 4 to 6 | 9 to 11 |

A rerun of the finished script (which also stops on a failed operating point) gave the same
figures at every corner in 321, 227 and 317 CPU seconds with 4 to 8 other ngspice processes.

The trial outcomes were clean at every corner: a caught test edge set DN 195 to 216 ps after it
at ff_cold, and a lost one left DN low for the whole 1.5 ns after it.

## ff_cold misses the row

Band 00 at ff_cold starts at 644 ps, and scpd is blind for 595 to 620 ps after the REF edge
that ends the first comparison, so the margin is 24 to 49 ps against the 100 ps asked. The
trials alone, rerun at ff_cold with 5 ps steps from 586 to 626 ps (a scratch copy of the bench),
lost the edge at 601 ps and caught it at 606 ps, which puts the margin at 38 to 43 ps. The
earlier bench gave 54 ps on the old cell (651 ps against 597 ps). The start level at ff_cold
sits just above vwin's VHI trip (0.743 V against 0.730 V), so band 00's starting delay is
already the shortest that the window allows. The blind time is the REF flop's clock to Q, the nand2 and and2 of the reset
path, the flops' reset to Q and their recovery, and nothing in the trials shortens it.

Meeting the row needs about 60 ps more at ff_cold, from scpd (a blind time of at most 544 ps,
or an FB flop that keeps an edge that arrives during the reset) or from the line's band plan
(band 00 at least 706 ps long at the ff_cold start level).

The model bench's blind times (825, 1180 and 572 ps, from trials with 0.35 ns pulses and 50 ps
steps) agree with these within the two benches' steps at tt and ss_hot. At ff_cold this bench
gives 25 to 50 ps more, and the pulse width accounts for it: the trials alone with 0.35 ns REF
and FB pulses (scratch copy, ff_cold, 5 ps steps) lost the edge at 578 ps and caught it at
581 ps, against 601 and 606 ps with half-period pulses. With the long pulses REF is still high
when the comparison is reset, as on the line, and the kit flop's reset to Q depends on its
clock level. The half-period figure is the one that applies to the loop.
