# Alternating tap spacing from NMOS-only band switches

In the loop runs the tap spacings alternated short and long (178, 228, 197, 217 ps and so on at
ff_cold in band 01), and the pattern grew with the band load: at 300 MHz with units switched in it
reached 64 to 88 ps, while band 00 stayed near 13 ps. The pseudo-differential line carries every
tap edge on two interleaved single-ended chains (INP, tn0, T1, tn2 ... and INN, T0, tn1, T2 ...).
Each chain alternates a rising and a falling stage, and T(k+1) - T(k) is the falling delay of one
cell for even k and the rising delay for odd k. Any difference between the rising and the falling
output delay therefore shows up as alternating spacings, and the small keepers only remove part
of it.

The band units were behind NMOS switches. A unit then charges only to about VDD - Vth, so a
falling output has to pull the unit from there to mid-rail (about 0.15 V), while a rising output
has to lift it from 0 V to mid-rail (0.6 V) through a switch whose overdrive drops as it rises. The
rising edge saw about four times the load charge of the falling one. A scratch deck (ckin, line,
nine pbufs with 200 fF, VCTRL held for six cycles, schematic) shows it:

| run (schematic, scratch deck) | VCTRL | spacings PH0 to FB (ps) | worst error from delay/8 (ps) |
|---|---|---|---|
| tt, band 01, 300 MHz, NMOS switches | 0.60 V | 228 283 244 279 256 270 254 266 | 32.3 |
| tt, band 01, 300 MHz, transmission gates 4u + 4u | 0.65 V | 297 310 300 310 305 306 303 306 | 8.1 |
| ff_cold, band 01, 600 MHz, NMOS switches | 0.65 V | 135 166 142 164 148 158 149 157 | 17.2 |
| ff_cold, band 01, 600 MHz, transmission gates 4u + 4u | 0.65 V | 199 211 207 208 203 208 209 208 | 7.2 |
| ff_cold, band 01, 600 MHz, gates and a lead-in cell | 0.65 V | 209 206 210 203 206 208 207 206 | 4.0 |
| tt, band 00, 600 MHz, gates and a lead-in cell | 0.65 V | 146 152 147 151 149 150 149 151 | 3.5 |

We replaced each switch by a transmission gate (NMOS 2u and PMOS 2u, two fingers each), with two
small inverters in the cell for the PMOS gates, so the unit swings rail to rail and both edges see
the same charge. Because the unit now loads fully, the MIM unit shrank from 7u x 7u to 5u x 5u.

What remained was the first spacing. Tap 0 came from a cell driven by ckin's sharp edge, and
ckin's INP/INN skew (6 to 9 ps in the line, against under 3 ps into 10 fF) started the two chains
apart. A lead-in cell now sits between ckin and cell 0, and an end cell loads T9 and tn9, so every
tapped cell has a cell before and after it.

Stronger keepers were tried as well. At twice the width (0.6u and 1.2u) the alternation at ss_hot
in band 00 vanished (245 243 243 245 ps), but band 00 ran 14% slower at the top of the window
(1697 ps against 1487 ps at 0.655 V, ss_hot, 600 MHz, scratch deck), which would cost range_high
at ss_hot. The keepers stay at 0.3u and 0.6u.

## Spacing bench

tb/spacing.py runs one transient a band at nominal devices. VCTRL steps down from the top of the
window between vwin's trips (moved inward by 15 mV) in 50 mV steps, and each step runs the clock for
8 ns before three cycles each at 600, 450 and 300 MHz. One edge of each segment is chained from PH0
to FB, and the spacings at a line delay of one period are interpolated between the two steps that
bracket it. The row tap_spacing_systematic takes the worst point.

The settling time matters. In a first version with three cycles a step, VBP was still following
the last VCTRL step (its pole is 58 to 120 MHz), the PMOS and NMOS halves were out of balance, and
the spacings alternated by up to 18 ps at points that are flat once settled.

| point (spacing bench, tt, schematic) | VCTRL (V) | spacings PH0 to FB (ps) | error (ps) |
|---|---|---|---|
| band 00, 600 MHz | 0.541 | 204.7 211.3 206.4 211.4 207.8 208.8 207.2 209.1 | 3.7 |
| band 01, 600 MHz | 0.650 | 209.5 207.8 208.6 209.1 207.6 208.5 208.2 207.4 | 1.1 |
| band 01, 450 MHz | 0.577 | 279.7 283.1 280.7 277.0 276.7 276.6 275.6 272.9 | 5.3 |
| band 10, 450 MHz | 0.671 | 282.7 274.7 283.5 273.4 279.1 275.5 279.1 274.2 | 5.7 |
| band 10, 300 MHz | 0.567 | 425.6 420.4 419.2 413.1 414.4 410.6 417.1 412.9 | 8.9 |
| band 11, 300 MHz | 0.627 | 424.9 416.0 420.6 413.1 417.2 411.1 415.4 415.1 | 8.2 |

The alternation from the band switches is gone, and the 5 ps target is met at 600 MHz. At 300 MHz
in the slow bands the spacings fall along the line instead (425 ps at the start, 413 ps at the
end). There the falling edge of the half cycle before leaves the line while the measured rising
edge is halfway down it, so the load that the moving edges put on VBN and VBP changes during the
flight. We have not confirmed this with a run. Decoupling on VBN inside dline, and a look at the
VBP pole if VBP needs it too, are the next things to try. The remaining alternation of about 4 ps at
450 MHz follows the balance of the PMOS and NMOS starved currents, which the replica in rbias holds
only at DC.

In the loop (loop bench, tt, band 00) the first spacing is 201 ps against 205 to 207 ps for the
others, and 199 ps against 202 to 205 ps at ss_hot. The spacing bench at the same point gives 205
ps for the first spacing. PH0 carries the detector's REF input on top of its 200 fF lane in the top
level, so its edge is later than those of the other phases.

## Skew left at tap 0

Once the band switches were transmission gates, what remained in the spacing bench was a short
and long alternation that is largest at tap 0 and dies out along the line, strongest in the
slow bands. At tt in band 11 at 300 MHz the spacings ran 414.0, 399.5, 413.1, 404.9, 408.1,
404.5, 406.7 and 407.8 ps (run line_spacing_tt_base). We read the alternation as the
skew between the two interleaved chains at tap 0, measured from the point the keepers pull it
to. That skew changes sign from one cell to the next, and the keepers let it die out over four
to six cells. The spacing bench gave 7.80, 6.37 and 7.01 ps at tt, ss_hot and ff_cold (band 11
at 300 MHz, band 00 at 450 MHz and band 11 at 450 MHz), as in CI. These runs are
run line_spacing_C_base, where C is the corner, and every figure below is from the
schematic. We tried four things on it.

### Decoupling on VBN

Ten MIM plates of 14u x 14u (about 3 pF in all) from VBN to VSS inside dline, which keeps the
VBN pole near 0.4 GHz with rbias's 100 ohm. At tt the worst error went from 7.80 to 7.20 ps
(run line_spacing_tt_vbn, schematic), with the same pattern in every band (band 11 at
300 MHz: 413.4, 400.0, 413.1, 404.6 ps and on). VBN does not carry the alternation, so the plates
were dropped. We did not try a plate on VBP, because it would move VBP's pole (58 to 120 MHz at
tt) into the loop's range and the bench's 8 ns settling would no longer hold.

### A second lead-in cell

A second lead-in cell between the first one and cell 0 moves tap 0 one cell further from ckin.
The pattern flipped, as the sign change from cell to cell predicts (tt band 11 at 300 MHz: 402.4,
410.7, 406.6, 411.6 ps), and its size changed by band: smaller in bands 10 and 11, larger in
bands 00 and 01.

| spacing bench, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| one lead-in cell, sys_err_ps | 7.80 (11, 300 MHz) | 6.37 (00, 450 MHz) | 7.01 (11, 450 MHz) |
| two lead-in cells, sys_err_ps | 6.12 (00, 600 MHz) | 6.61 (00, 450 MHz) | 4.52 (11, 300 MHz) |
| two lead-in cells, run | run line_spacing_tt_leadin2 | run line_spacing_ss_hot_leadin2 | run line_spacing_ff_cold_leadin2 |

The worst figure over the corners falls from 7.80 to 6.61 ps and the row is met at ff_cold, but
at 600 MHz every corner got worse (tt band 00 6.12 against 5.34 ps, ff_cold band 01 2.31 against
0.92 ps). The extra cell also sits between CK and every phase on the rippled supply, and the
supply bench missed its row at ss_hot:

| with two lead-in cells (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply: jitter_pp_ps | 12.01 (9.06 in the note on line bench CPU time) | 20.07 (18.06 there), over the 20 ps row | not run |
| tuning: fmin_mhz / fmax_mhz / overlap_pct | 160.1 / 1008.6 / 29.0 | 92.3 / 642.6 / 24.2 | 259.7 / 1468.2 / 30.0 |
| taps, 20 samples: tap_error_ps mean / sigma / worst | 10.38 / 3.15 / 16.99 | 12.14 / 3.55 / 17.68 | 8.58 / 3.13 / 14.65 |
| taps, 20 samples: pbuf_delay_ps sigma | 2.81 | 3.01 | 2.11 |

The runs are run line_supply_C_leadin2, run line_tuning_C_leadin2 and
run line_taps_C_leadin2. The tuning rows stay met, and the tap error is the same as
before within the spread of 20 samples (the extra cell shifts every later mismatch draw, so the
samples are not the same ones as in CI). A scratch rerun of the supply deck at tt with the line
as built gave 8.94 ps, against 12.01 ps with the second cell (run line_scratch_supply).
Because the supply row at ss_hot would be lost, the second lead-in cell was dropped.

### Stronger keepers on the first lead-in cell

With two lead-in cells, and before the supply runs, a second keeper pair of 1.8u and 0.9u at
L = 0.5 um (three times dcell's) across the first lead-in cell's outputs should pull the skew
down before the second cell. It did the opposite. In a scratch rerun of the tt measuring deck at the VCTRL points of the
base run, the worst error rose to 22.85 ps, with the first spacing 20 ps short in every band (band
00 at 600 MHz: 185.5, 218.3, 196.0, 217.6 ps). We think the keepers force the two outputs to cross
together, while the line's own keepers settle to a skew of about half the difference between
the rising and falling stage delays, which is not zero. These keepers were dropped.

### Lead-in cell held in band 00

With one lead-in cell whose band inputs are tied to VSS, its delay and its share of the supply
jitter would not grow in the slow bands. In scratch reruns of the measuring decks at the base
runs' VCTRL points the worst error rose to 18.26 ps at tt (band 11 at 300 MHz, first spacing
387.3 ps against about 408 ps for the rest) and 10.69 ps at ff_cold. Cell 0 then sees a band 00
edge at its input while every later cell sees an edge of its own band, so the lead-in cell must
carry the band load. This was dropped.

The scratch reruns of this section are in run line_scratch_spacing (leadin2k_tt and
leadin00_C), and they reuse the deck that the spacing bench wrote with only dline swapped.

We think what is left comes from that settling point rather than from ckin. A fix would start
tap 0 from the line's own settling skew in every band, which neither a decoupling plate nor a
lead-in cell does. Stronger keepers along the whole line shrink the alternation but cost band
00 14% of its speed at ss_hot (see above). The line stays as it was, with one lead-in cell.
