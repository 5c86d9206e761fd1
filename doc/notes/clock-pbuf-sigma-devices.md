# pbuf delay sigma by device

We took pbuf's delay sigma apart with a scratch testbench: one pbuf with 200 fF on its output,
driven by an ideal source that replays the T4 waveform of taps sample 1 at tt (band 00, 600 MHz,
281 ps from 20 to 80%, from the 20-sample run line_taps_tt_nominal, which gave
2.33 ps as in CI). The kit's mismatch section is loaded and every device but the group
under test has mm_ok=0. Each group ran 30 seeds, and the delay is taken from T4 rising through
mid-rail to OUT rising through mid-rail, as in the taps bench. Only the rising tap edge counts, so the
devices that matter are MN1, MP2, MN3 and MP4, each of which turns on along the rising path.

| group with mismatch (tt, 30 seeds) | sigma, all terms (ps) | threshold and mobility only (ps) | length and width only (ps) |
|---|---|---|---|
| all eight devices | 3.25 | 2.36 | 1.96 |
| MN1 1.2/0.32 um | 2.15 | 2.20 | 0.28 |
| MP2 3.0/0.13 um | 1.58 | 0.45 | 1.51 |
| MP4 17/0.13 um, 4 fingers | 1.25 | 0.17 | 1.32 |
| MN3 3.5/0.13 um | 0.60 | 0.59 | 0.12 |
| MP1, MN2, MP3, MN4 | 0.25, 0.24, 0.36, 0.11 | | |

The split columns set the kit's length and width mismatch, or its threshold and mobility
mismatch, to zero. With 30 seeds each sigma is good to about 13%. Read per device, MN1 is
threshold, while MP2 and MP4 are length. The kit draws a 2 nm length error for each instance
whatever its area, which is 1.5% at L = 0.13 um, and a short PMOS is steep in length. MP2
then shifts the moment the second stage pulls n2 up on n1's slow edge, and MP4 the current into
the 200 fF lane.

The same split at the other corners, with sample 1's T4 waveform from the taps runs
run line_taps_C_leadin2 (a trial line with a second lead-in cell, whose tap edges are
set by the tapped cells as before) and the corner's supply and temperature:

| group with mismatch (30 seeds, ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| all eight devices | 3.25 | 3.68 | 2.53 |
| MN1 | 2.15 | 2.41 | 1.61 |
| MP2 | 1.58 | 1.83 | 1.25 |
| MP4 | 1.25 | 1.35 | 0.98 |
| MN3 | 0.60 | 0.90 | 0.41 |
| nominal rise delay | 231.2 | 318.1 | 163.8 |

The scratch figures run 1.2 to 1.4 times the taps bench's (2.33 to 2.81 ps at tt, 2.97 to 3.01
ps at ss_hot and 1.88 to 2.11 ps at ff_cold over two sets of 20 samples). A likely
reason is the ideal source, which holds the input edge fixed. In the line a first stage that
switches early slows its own tap edge through MN1's gate-drain capacitance and so takes back
part of the shift. We have not run this apart.

MN1 is the floor. It switches at a fixed overdrive on a 281 ps edge, about 0.35 ps a mV, and
its threshold sigma is 3.9 mV um over the square root of its gate area (6.3 mV now). Swapping
area from MP1 to MN1 up to about the 8 fF input limit (MP1 0.6/0.13 um, MN1 1.4/0.42 um, 9.1 fC
of input charge against 8.4 fC now) takes MN1 from 2.15 to 1.79 ps, and MP1 contributes little
either way. Longer PMOS in stages 2 and 4 cut their terms (MP2 4.0/0.2 um: 1.05 ps, MP4 21/0.16 um:
0.92 ps), but each adds load on the stage before. The resized buffers we tried all cost more
than they gave:

| scratch sizing (tt, 40 seeds) | sigma (ps) | rise delay (ps) | fall delay (ps) | OUT rise 20 to 80% (ps) | input charge (fC) |
|---|---|---|---|---|---|
| as built | 3.37 | 231.2 | 262.5 | 62.6 | 8.40 |
| MP1 1.0/0.13, MN1 1.25/0.36, MP2 3.7/0.16, MN2 1.2, MP4 21/0.16, MN4 5.5 | 3.03 | 251.1 | 339.7 | 67.6 | 8.31 |
| as above, MN2 1.0, MP3 9, MN3 4, MN4 5 | 3.02 | 248.1 | 357.1 | 66.8 | 8.31 |
| MP1 1.1/0.13, MN1 1.2/0.38, MP2 4.2/0.18, MN2 1.0, MP4 20/0.15, MN4 5 | 3.01 | 260.6 | 357.6 | 65.2 | 8.54 |

A tenth off the sigma came with 17 to 29 ps more rising delay and 77 to 95 ps more falling
delay, so pbuf is left as it was. Even with every device but MN1 free of mismatch the scratch
figure would be 2.15 ps at tt and 2.41 ps at ss_hot, which by the ratio above is 1.5 to 1.8 ps and
about 2 ps in the taps bench. By this estimate the row is out of reach at 8 fF of input on a
270 to 290 ps tap edge. Either the tap edge must get sharper
(about twice as steep), or MN1's gate area must grow about fourfold, far past 8 fF of input, or pbuf
must read the tap's complement too, so that two crossings are averaged.

The scratch decks are not kept in the repository.
