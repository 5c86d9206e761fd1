# pbuf reading both chains of the line

This is a design study, not the IP's buffer. cells/pbuf.sch and the line are unchanged, and
every figure below comes from scratch schematic runs of a copy with the new cell wired in.

The line carries a rising tap edge down two interleaved single-ended chains, so any offset between
the chains shows up as alternating tap spacings. The studied pbuf takes the tap T(k) on INP and the
complementary tap TN(k) on INN, and its first stage switches near the point where the two cross.
Tap k's rising edge comes from one chain and its complementary tap's falling edge from the other,
so a buffer that switches on the crossing sees the mean of the two chains at every tap, and the
offset no longer alternates. With it, both taps of a cell drive one pbuf input each, in place of one
pbuf input and one kit inverter.

## Circuit

Each input drives an inverter (MP1a/MN1a onto node a, MP1b/MN1b onto node b). A cross-coupled
pair (MPXa/MNXa, MPXb/MNXb) holds a and b complementary, so a cannot fall until b has begun to
rise, and the flip takes both taps into account. Node a then drives the taper of the old buffer
(n2, n3, OUT), and node b drives a copy of stage 2 with its output left open, so a and b carry the
same load. A rising T gives a rising OUT, as before. The circuit draws no static current.

```
.subckt pbuf INP INN OUT VDD VSS
XMP1a a INP VDD VDD sg13_lv_pmos w=1.4u l=0.15u ng=1 m=1
XMN1a a INP VSS VSS sg13_lv_nmos w=1.2u l=0.32u ng=1 m=1
XMP1b b INN VDD VDD sg13_lv_pmos w=1.4u l=0.15u ng=1 m=1
XMN1b b INN VSS VSS sg13_lv_nmos w=1.2u l=0.32u ng=1 m=1
XMPXa a b VDD VDD sg13_lv_pmos w=1.2u l=0.15u ng=1 m=1
XMNXa a b VSS VSS sg13_lv_nmos w=0.6u l=0.15u ng=1 m=1
XMPXb b a VDD VDD sg13_lv_pmos w=1.2u l=0.15u ng=1 m=1
XMNXb b a VSS VSS sg13_lv_nmos w=0.6u l=0.15u ng=1 m=1
XMP2a n2 a VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP2b n2 a VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN2 n2 a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP2c n2d b VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP2d n2d b VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN2d n2d b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMP3a n3 n2 VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMP3b n3 n2 VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMP4a OUT n3 VDD VDD sg13_lv_pmos w=4.25u l=0.13u ng=1 m=1
XMP4b OUT n3 VDD VDD sg13_lv_pmos w=4.25u l=0.13u ng=1 m=1
XMP4c OUT n3 VDD VDD sg13_lv_pmos w=4.25u l=0.13u ng=1 m=1
XMP4d OUT n3 VDD VDD sg13_lv_pmos w=4.25u l=0.13u ng=1 m=1
XMN4 OUT n3 VSS VSS sg13_lv_nmos w=7.0u l=0.13u ng=2 m=1
.ends
```

| device | W/L (um) | reason |
|---|---|---|
| MN1a, MN1b | 1.2/0.32 | turns on along the rising tap and gives the largest mismatch term. L 0.32 as in the old first stage for threshold matching (6.3 mV sigma) |
| MP1a, MP1b | 1.4/0.15 | MP1b pulls b up on the falling complementary tap. At 1.4/0.15 each input loads its tap as the old pbuf loaded T (2.0/0.2 slowed the line by about 7 ps a cell) |
| MPXa, MPXb, MNXa, MNXb | 1.2/0.15, 0.6/0.15 | about half the input inverters' strength: a stronger pair delays the flip (392 ps at 2.2/0.2 and 1.1/0.2), a weaker one leaves the timing to INP alone. At L 0.15 MPXa's term is 0.62 ps against 0.75 ps at 1.0/0.13 |
| MP2a, MP2b | 2 x 1.5/0.13 | the old 3.0 um device split in two, because the kit draws its 2 nm length error once per device, so two devices average it |
| MP2c, MP2d, MN2d | as stage 2 | load on b equal to the load on a |
| MP3a, MP3b, MN3 | 2 x 4.0/0.13, 3.5/0.13 | old stage 3, PMOS split as above |
| MP4a to MP4d, MN4 | 4 x 4.25/0.13, 7.0/0.13 ng=2 | old output stage for the 200 fF lane, PMOS split in four |

## How it was sized

The sizes come from a scratch deck (run d2_design, schematic): five dcells with rbias from a
VCTRL source, driven by ideal complementary clocks with 50 ps edges, the buffer under test on
cell 2 with 200 fF on OUT, and a buffer on every other tap. Cell 2's tap edges match the line's
(tt, band 00, 600 MHz: T rises in 276 ps from 20 to 80%, TN falls in 215 ps, against the 281 ps of
the taps runs). The old pbuf gives 231.3 ps from T to OUT there, as in the device note.

To see how much each chain counts, the INN clock was moved by 30 ps, which moves the chain that
carries T(2). A buffer that reads only T follows T (weight of TN 0.06 for the old pbuf), and one
that switches on the crossing moves by half the change (0.5, or about 0.44 once the faster falling
edge of TN is weighted in). The new pbuf gives:

| corner, band, frequency | weight of TN | T 20 to 80% (ps) | TN 80 to 20% (ps) |
|---|---|---|---|
| tt, 00, 600 MHz | 0.44 | 276 | 215 |
| ss_hot, 00, 600 MHz | 0.45 | 252 | 202 |
| ff_cold, 01, 600 MHz | 0.43 | 282 | 232 |
| tt, 11, 300 MHz | 0.34 | 528 | 468 |

So in the fast bands the buffer reads close to the mean of the two chains, and about a third of the
offset is taken off the slowest tap edges. The stage switches cleanly from every edge tried
(also ss_hot band 01 and ff_cold band 11 at 300 MHz, 541 and 531 ps edges).

## Mismatch

The kit's mismatch section (sg13g2 lv devices) gives a threshold sigma of 3.9 mV um (NMOS) and
2.2 mV um (PMOS) over the square root of the gate area, a current factor sigma of 0.5 and 0.33 %
um, and a length and width error of 2 nm and 4 nm for each device, whatever its size. We shifted
each device by one sigma of threshold (a source in series with its gate) and of length, one at a
time, and took the change in delay from T to OUT (tt, band 00, 600 MHz, schematic):

| device | threshold (ps) | length (ps) |
|---|---|---|
| MN1a | 1.75 | 0.26 |
| MP1b | 0.62 | 0.64 |
| MPXa | 0.49 | 0.39 |
| MNXb | 0.61 | 0.09 |
| MP2a, MP2b (each) | 0.29 | 0.66 |
| MN3 | 0.58 | 0.11 |
| MP4a to MP4d (each) | 0.08 | 0.31 |
| root sum square, all devices | 2.58 | |

The old pbuf gives 2.93 ps the same way (MN1 2.00 ps, MP2 1.48 ps, MP4 1.31 ps). Width and current
factor are left out of both sums. With the full kit mismatch on the buffer under test only and 20
seeds, the new pbuf gives 3.61 ps and the old one 3.82 ps. The gain is the split PMOS of stages 2 to
4. The first stage does not average the mismatch: node a starts to fall when MN1a's current beats
MPXa, early on the rising tap, so MN1a's threshold counts nearly as much as in the old buffer, and
the complementary side and the cross-coupled pair add terms of their own. By the ratio between
the scratch deck and the taps bench in the device note, this is about 2.8 ps in the taps bench,
against 1.5 ps for pbuf_delay_sigma and 1.3 ps in the budget. The crossing removes the systematic
alternation, not the random spread.

Three other front ends were tried in the same deck and dropped:

| front end | T to OUT (ps) | weight of TN | sigma |
|---|---|---|---|
| self-biased complementary amplifier (NMOS and PMOS pairs, tails on the bias node) | 370 | 0.91 | 3.92 ps, 20 seeds |
| PMOS pair with NMOS mirror, tail always on | 441 | 1.07 | not run |
| this stage with tails on the input inverters | 402 | 0.39 | 3.30 ps, sensitivity |

A linear pair with a tail would average the mismatch too, but it needs about 1.4 um2 of NMOS (or
0.45 um2 of PMOS) a side for 0.8 ps on these edges, and, by our estimate, a static tail current of about 80 uA a
buffer (1 mW over ten buffers), and its output must still reach full swing fast.

## Delay and power

| corner, band, frequency | old T to OUT (ps) | new (ps) | old power (mW) | new power (mW) |
|---|---|---|---|---|
| tt, 00, 600 MHz | 231.3 | 324.1 | 0.277 | 0.336 |
| ss_hot, 00, 600 MHz | 316.1 | 419.3 | 0.246 | 0.294 |
| ff_cold, 01, 600 MHz | 165.8 | 245.0 | 0.311 | 0.386 |
| tt, 11, 300 MHz | 241.7 | 384.7 | 0.139 | 0.175 |

Power is one buffer's supply current with its 200 fF lane. Ten buffers draw about 0.6 mW more at
tt and 600 MHz than before, so the buffers go further over their 2.5 mW budget. The longer delay is
common to PH0 and FB, so the loop takes it out, but the buffer's supply sensitivity has not been
measured. With a buffer on both taps of every cell, T(2) arrives 2.3 ps and TN(2) 5.9 ps later than
with the old pbuf and its dummy inverters (after three loaded cells, tt, band 00).

## Tap spacing in the line

The spacing bench ran on a scratch copy with the new cell (dline with its TN ports, the line deck
wired as below, the new pbuf netlisted from its schematic) and, for comparison, on a copy of the
commit before (runs d2_spacing_new_C and d2_spacing_base_C for C = tt, ss_hot and ff_cold,
schematic, nominal devices, every band at 300, 450 and 600 MHz that the window reaches). The table
gives the largest error from one eighth of the line delay and the alternation, the mean of the
even spacings less the mean of the odd ones.

| corner, band, frequency | old error (ps) | old alternation (ps) | new error (ps) | new alternation (ps) |
|---|---|---|---|---|
| tt, 00, 600 MHz | 4.86 | -2.7 | 1.82 | +1.1 |
| tt, 01, 600 MHz | 1.98 | +0.5 | 1.95 | +1.4 |
| tt, 01, 450 MHz | 1.92 | -1.6 | 1.31 | -0.4 |
| tt, 10, 450 MHz | 4.96 | +6.3 | 3.84 | -1.5 |
| tt, 10, 300 MHz | 3.91 | +2.1 | 5.44 | -3.6 |
| tt, 11, 300 MHz | 6.88 | +5.5 | 2.39 | -1.5 |
| ss_hot, 00, 600 MHz | 3.60 | -2.8 | 2.00 | +1.2 |
| ss_hot, 00, 450 MHz | 7.06 | -5.0 | 1.28 | +0.2 |
| ss_hot, 01, 300 MHz | 1.72 | -0.2 | 1.07 | -0.6 |
| ff_cold, 01, 600 MHz | 0.92 | -0.3 | 1.16 | +0.5 |
| ff_cold, 10, 600 MHz | 3.08 | +3.7 | 2.30 | -2.5 |
| ff_cold, 10, 450 MHz | 2.96 | +3.4 | 7.98 | -6.4 |
| ff_cold, 11, 450 MHz | 6.57 | +6.8 | 5.42 | -4.0 |
| ff_cold, 11, 300 MHz | 4.02 | +0.8 | 4.49 | -3.0 |

tap_spacing_systematic (5 ps) reads 6.88 / 7.06 / 6.57 ps with the old pbuf and 5.44 / 2.00 /
7.98 ps with the new one (tt / ss_hot / ff_cold). It is met at ss_hot and missed at tt and ff_cold.
At tt and ss_hot the alternation falls to 1.5 ps or less except in band 10 at 300 MHz. At ff_cold
in bands 10 and 11 it changes sign rather than vanishing (+3.4 to -6.4 ps at 450 MHz in band 10), so
something other than the chain offset sets the spacing there, and band 10 at 450 MHz is worse than
before. This has not been taken apart. The drawn line, whose alternation is 31 to 34 ps, has not
been run with the new pbuf, and neither have the taps and tuning benches, which read the same deck.

## What is wired and what is not

In the studied copy dline has the complementary taps as ports (TN0 to TN9, with the dummy inverters
gone), and the line bench's deck (tb/line.cir, used by the tuning, spacing and taps benches) drives
each pbuf's INN from its complementary tap and puts a kit inverter on TN9. The other decks still
use the old dline ports or the single-input pbuf, and none of them has run with the new cell:
hundel.spice and the loop, kick, model line, model filter and line delay decks (dline ports), and
the pdcp, flags, start, start-up and model detector decks, which drive pbuf from ideal sources and
need a complementary source each. scpd's tap inputs (PH7 and tap 9) and the flags and start benches
will see the new buffer's longer delay and edges. The drawn line has no TN pins, so its LVS against
dline.spice fails until the layout brings them out.

The taps bench measures a buffer's delay from its tap's mid-rail crossing. With the new pbuf that
delay also carries half of each sample's chain offset, which is line mismatch, so the bench should
take the buffer's delay from the crossing of T and TN.
