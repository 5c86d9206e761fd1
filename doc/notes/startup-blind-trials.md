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
fourth, and two more edges follow. The run stops a period after the last of them. The slowest
start (band 11 at ss_hot) brings its FB edge 5.2 ns after the first clock edge after release,
1.5 ns before the stop. The starting delay is FB - PH0 of the first PH0 edge after release,
paired by count. Starting at the operating point also puts VCTRL at the precharge level
without waiting for the filter's precharge time constant (10 to 26 ns).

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

Bands 10 and 11 used to get a third clock edge after release and ran a period past it. No
figure reads that stretch, so every band now stops at the same time. The blind-time run
likewise ends when EN falls after the last trial, 1 ns sooner. The CPU seconds below come from
the old and the new bench run side by side on two pinned cores (runs
cpucut_c3_startup_C_before2 and cpucut_c3_startup_C_after2, at ff_cold
cpucut_c3_startup_ff_cold_before and cpucut_c3_startup_ff_cold_after). Every figure and
printed line stayed the same. The runs of bands 10 and 11 hold about 14 % fewer time points.

| corner | CPU s before | CPU s after |
|---|---|---|
| tt | 208 | 200 |
| ss_hot | 177 | 163 |
| ff_cold | 257 | 254 |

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
side of the blind time expected at the corner (525, 730 and 365 ps at tt, ss_hot and ff_cold
since scpd has detector halves of its own). If the trials do not hold both a lost and a caught
edge the bench stops. FB is low when the comparison is reset,
as it is at 300 MHz for every delay in the trials.

## Results

`signoff sim signoff/hundel.toml startup --corner C --out detector_final_startup_C`,
schematic, nominal devices, scpd with its own detector halves. Delays are at the scpd pins.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_delay_b00_ps | 951 | 1507 | 643 |
| start_delay_b01_ps | 1473 | 2414 | 964 |
| start_delay_b10_ps | 2047 | 3390 | 1328 |
| start_delay_b11_ps | 2674 | 4268 | 1701 |
| start_vctrl_b00_v | 0.709 | 0.663 | 0.743 |
| blind_ps (last lost, first caught) | 525 (499, 525) | 710 (685, 710) | 388 (362, 388) |
| margin_ps (start_margin, at least 100) | 426 | 797 | 255 |
| cpu_s | 178 | 144 | 182 |

The row is met at every corner. The starting delays are those of the kit-flop detector within
5 ps, since the line and the filter are unchanged. If band 00 becomes about 15 % faster, as
planned for the range margin at ss_hot, its start at ff_cold moves to roughly 550 ps, which still
leaves about 160 ps over the blind time. With 0.36 / 0.96 um pass gates in the output stage
(run detector_startup_new_C) the bench gave a margin of 425, 797 and 281 ps, with the
ff_cold trial at 362 ps caught instead of lost.

The same bench on the kit-flop detector (run detector_startup_C, run as the baseline
for this change) gave:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_delay_b00_ps | 947 | 1506 | 643 |
| blind_ps (last lost, first caught) | 825 (800, 825) | 1137 (1111, 1137) | 620 (595, 620) |
| margin_ps | 122 | 369 | 23 |

An earlier run of the bench on that detector gave 125, 369 and 24 ps in 351, 277 and 372 CPU
seconds, and the trial outcomes were clean at every corner: a caught test edge set DN 195 to
216 ps after it at ff_cold, and a lost one left DN low for the whole 1.5 ns after it.

## The kit-flop detector missed the row at ff_cold

Band 00 at ff_cold starts at 644 ps, and the kit-flop scpd was blind for 595 to 620 ps after the REF edge
that ends the first comparison, so the margin is 24 to 49 ps against the 100 ps asked. The
trials alone, rerun at ff_cold with 5 ps steps from 586 to 626 ps (a scratch copy of the bench),
lost the edge at 601 ps and caught it at 606 ps, which puts the margin at 38 to 43 ps. The
earlier bench gave 54 ps on the old cell (651 ps against 597 ps). The start level at ff_cold
sits just above vwin's VHI trip (0.743 V against 0.730 V), so band 00's starting delay is
already the shortest that the window allows. The blind time was the REF flop's clock to Q, the nand2 and and2 of the reset
path, the flops' reset to Q and their recovery, and nothing in the trials shortened it.

Meeting the row needed about 60 ps more at ff_cold, from scpd (a blind time of at most 544 ps,
or an FB flop that keeps an edge that arrives during the reset) or from the line's band plan
(band 00 at least 706 ps long at the ff_cold start level).

The model bench's blind times (825, 1180 and 572 ps, from trials with 0.35 ns pulses and 50 ps
steps) agree with these within the two benches' steps at tt and ss_hot. At ff_cold this bench
gives 25 to 50 ps more, and the pulse width accounts for it: the trials alone with 0.35 ns REF
and FB pulses (scratch copy, ff_cold, 5 ps steps) lost the edge at 578 ps and caught it at
581 ps, against 601 and 606 ps with half-period pulses. With the long pulses REF is still high
when the comparison is reset, as on the line, and the kit flop's reset to Q depends on its
clock level. The half-period figure is the one that applies to the loop.

## Attempts on start_margin

1. The bench as built, kit-flop detector: 24 ps at ff_cold. Missed.
2. The trials alone in 5 ps steps at ff_cold (scratch copy): 38 to 43 ps. Missed, and the bench's
   25 ps step was not the cause.
3. The trials with 0.35 ns pulses (scratch copy): 578 to 581 ps of blind time at ff_cold. Not
   the loop's case, so the half-period figure stands.
4. scpd's own detector halves with a NAND reset, in place of the kit flops (note "scpd, the
   start-control phase detector", section Attempts, for the designs dropped on the way). The row
   is met at every corner, with the figures in the Results section above. Kept.

## Corner crossings

`signoff sim tb/crossings.toml startup --corner C --samples 0 --out
detector_crossings_startup_C`, schematic, nominal devices, one corner at a time. The
row is met at all six crossings, where the kit-flop detector missed it at three of them.

| corner | start_delay_b00_ps | blind_ps (last lost, first caught) | margin_ps | kit-flop margin_ps |
|---|---|---|---|---|
| ss_cold | 1121 | 688 (664, 688) | 432 | -23.0 |
| ff_hot_low | 1111 | 457 (432, 457) | 655 | met |
| ss_hot_bcs | 1489 | 723 (698, 723) | 765 | met |
| ss_cold_bcs | 1106 | 701 (675, 701) | 405 | -30.3 |
| ff_cold_wcs | 655 | 388 (363, 388) | 268 | 40.1 |
| ff_hot_low_wcs | 1120 | 468 (443, 468) | 652 | met |
