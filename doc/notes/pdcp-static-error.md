# Static phase error: the pump's steering gap

The pump's steering pairs switch make before break, and its DC mismatch is about a third of
what it was. The pdcp bench now runs the points where the loop can hold LOCK (note "pdcp bench:
the detector and pump at the loop's own points"), and there the row static_phase_error is met
at ss_hot. The spread is set about equally by the steering switches and by scpd, with the pump
mirrors third. The sections from "How the pump steers now" on describe the cell and the earlier
bench of three points at 600 MHz and at the window's ends.

## At the loop's own points

### Figures under mismatch

20 samples a corner (`signoff sim signoff/hundel.toml pdcp --samples 20 --corner C -j 2`,
schematic, runs pdcp_mc_tt, pdcp_mc_ss_hot and pdcp_mc2_ff_cold), each point on
its own. Every row is met at every corner; the stretch row (15 ps) is not:

| corner | point | band | VCTRL | frequency | mean | sigma | mean - 3 sigma, mean + 3 sigma |
|---|---|---|---|---|---|---|---|
| tt | lock300 | 01 | 0.507 V | 300 MHz | +3.6 ps | 7.6 ps | -19.2, +26.4 ps |
| tt | lock450 | 00 or 01 | 0.568 V | 450 MHz | +7.2 ps | 7.0 ps | -13.8, +28.2 ps |
| tt | lock600 | 00 | 0.542 V | 600 MHz | +6.0 ps | 6.6 ps | -13.7, +25.8 ps |
| tt | low450 | 00 or 01 | 0.504 V | 310 MHz | +3.6 ps | 7.6 ps | -19.1, +26.2 ps |
| tt | high450 | 00 or 01 | 0.649 V | 600 MHz | +9.4 ps | 6.7 ps | -10.7, +29.5 ps |
| tt | low600 | 00 | 0.483 V | 409 MHz | +3.7 ps | 6.8 ps | -16.7, +24.2 ps |
| tt | high300 | 01 | 0.661 V | 600 MHz | +9.7 ps | 6.7 ps | -10.5, +30.0 ps |
| ss_hot | lock300 | 00 or 01 | 0.477 V | 300 MHz | -3.1 ps | 9.9 ps | -32.9, +26.7 ps |
| ss_hot | lock450 | 00 | 0.536 V | 450 MHz | -1.1 ps | 8.6 ps | -26.9, +24.7 ps |
| ss_hot | lock600 | 00 | 0.623 V | 600 MHz | +0.5 ps | 9.0 ps | -26.6, +27.7 ps |
| ss_hot | low450 | 00 | 0.462 V | 300 MHz | -3.8 ps | 8.8 ps | -30.3, +22.7 ps |
| ss_hot | high450 | 00 | 0.623 V | 600 MHz | +0.5 ps | 9.0 ps | -26.6, +27.7 ps |
| ss_hot | low600 | 00 | 0.462 V | 300 MHz | -3.8 ps | 8.8 ps | -30.3, +22.7 ps |
| ss_hot | high300 | 00 or 01 | 0.631 V | 574 MHz | +0.8 ps | 9.3 ps | -27.2, +28.9 ps |
| ff_cold | lock300 | 11 | 0.547 V | 300 MHz | +6.1 ps | 6.5 ps | -13.4, +25.6 ps |
| ff_cold | lock450 | 01 | 0.520 V | 450 MHz | +8.6 ps | 5.5 ps | -8.0, +25.3 ps |
| ff_cold | lock600 | 01 | 0.567 V | 600 MHz | +12.0 ps | 5.4 ps | -4.1, +28.1 ps |
| ff_cold | low450 | 01 | 0.501 V | 389 MHz | +6.9 ps | 5.7 ps | -10.3, +24.1 ps |
| ff_cold | high450 | 01 | 0.567 V | 600 MHz | +12.0 ps | 5.4 ps | -4.1, +28.1 ps |
| ff_cold | low600 | 01 | 0.501 V | 389 MHz | +6.9 ps | 5.7 ps | -10.3, +24.1 ps |
| ff_cold | high300 | 11 | 0.745 V | 591 MHz | +16.1 ps | 5.3 ps | +0.0, +32.1 ps |

The points' bands and VCTRL are means over the samples. At ss_hot, band 00 reaches 300 MHz only
2 mV above vwin's low reference at nominal devices, and in three samples (4, 6 and 11) it fell
below it, so the search keeps band 01 there and lock300 runs at 0.558 V. Those samples read
+2.3, +11.7 and +16.9 ps at lock300, and they also take the 59 CPU-s of a second band in the
line measurement.

### Sigma by device group

`make pdcp-breakdown PDCP_CORNER=ss_hot PDCP_SAMPLES=10 PDCP_BREAKDOWN=pdcp_breakdown_ss_hot`
(schematic, 10 samples a group, the kit's mismatch on one group at a time):

| group | lock300 | lock450 | lock600 |
|---|---|---|---|
| detector (scpd and the kit cells) | 5.9 ps | 6.7 ps | 7.2 ps |
| PH0 and FB buffers | 1.1 ps | 1.2 ps | 1.2 ps |
| pump mirrors | 3.5 ps | 2.8 ps | 2.3 ps |
| pump switches | 6.5 ps | 6.9 ps | 7.8 ps |
| rest (follower, trim, lf, rbias, line) | 1.5 ps | 0.5 ps | 0.8 ps |
| root sum square | 9.6 ps | 10.1 ps | 11.0 ps |
| every device (20 samples, pdcp_mc_ss_hot) | 9.9 ps | 8.6 ps | 9.0 ps |

At ss_hot low450 and low600 fall on lock300, and high300 and high450 on lock600. A scratch copy
of the bench with the switch group split (8 samples, pdcp_sub_ss_hot_inverters) gave
2.7 / 2.9 / 3.1 ps for the skewed gate inverters alone, so the steering switches themselves
(MUP, MUPI, MDN and MDNI at L = 0.13 um) carry about 6 to 7 ps. Both groups act through the
charge at equal widths: with mismatch on the switches alone the detector path skew moved by
0.1 ps, and its stray charge term carried the spread.

The buffers add little because the static error is taken at their outputs, as in the loop bench.
Their own delay mismatch moves FB against PH0 by about 3 ps (sigma of `dummy_NAME_ps` in the
buffers run), and that lands in the tap error rather than here. A pbuf that reads both chains
of the line will therefore help the taps rows (pbuf_delay_sigma, tap_error) and not this row,
as long as its input load on the tap and its output edge stay as they are. If its edge into
scpd got slower, the detector's share would grow, since scpd's halves set from that edge.

### Sizing attempts

Each attempt is a scratch copy of the leaf netlist (build/netlist) run through the bench at
ss_hot with 10 samples. The seeds are those of samples 1 to 10 of pdcp_mc_ss_hot,
which serve as the base. Figures are mean / sigma in ps; at ss_hot low450 is band 00 at
300 MHz, and lock300 is the same point except in the samples that keep band 01.

| attempt | change | lock300 | lock450 | lock600 | low450 | high300 | run |
|---|---|---|---|---|---|---|---|
| base | committed cells | -3.1 / 9.1 | -0.5 / 7.2 | +1.4 / 7.2 | -3.8 / 8.2 | +1.8 / 7.6 | pdcp_mc_ss_hot |
| 1 | cp's steering switches (MUP, MUPI, MDN, MDNI) and the replica's MRU and MRD at twice W and L | +0.9 / 7.0 | +2.5 / 6.1 | +4.7 / 6.7 | -0.0 / 5.7 | +5.3 / 7.4 | pdcp_size_a3_ss_hot |
| 2 | scpd's output inverters one kit drive up (inv_1 to inv_2, inv_2 to inv_4) | -36.7 / 9.0 | -41.3 / 7.5 | -39.9 / 7.0 | -36.6 / 9.1 | -39.3 / 7.6 | pdcp_size_a2_ss_hot |
| 3 | scpd's UP and DN halves, NAND and reset gates at twice W and L (keepers unchanged) | -5.7 / 13.2 | -2.6 / 10.8 | -0.2 / 11.5 | -6.2 / 12.7 | -0.1 / 11.6 | pdcp_size_a4_ss_hot |
Attempt 1 took about a quarter off the sigma at the band 00 points (8.2 to 5.7 ps at 300 MHz,
7.2 to 6.1 ps at 450 MHz) and moved every mean by about +3 to +4 ps, which is the wrong way at
tt and ff_cold, where the means are already positive. Attempt 2 left the sigma where it was,
so the kit inverters of the output stage are not what spreads the detector, and its faster
UP, UPB, DN and DNB edges moved the charge at equal widths from -0.19 to +2.07 fC at lock600.
The make-before-break overlap of the pump is set by those edges against its skewed inverters,
so cp and scpd's output stage have to be sized together. Attempt 3 took the detector path
skew's sigma at lock600 from 6.6 to 5.8 ps, but the slower halves and reset gates stretched the
reset overlap from 258 to 610 ps (over T/3 at 600 MHz), and the pump's own spread on that overlap
raised the stray term's sigma from 8.7 to 11.9 ps, so the sigma grew.

None of these was committed. scpd and cp are drawn as grids of devices with net labels, so a
size change in either means redrawing the cell with wires, and each attempt would also have to
keep start_race, window_flags, start_margin and the loop, none of which was run on them.

## How the pump steers now

Each steering switch takes its gate from a local inverter in cp whose two devices are far apart
in strength. For the source pair the inverters pull down hard and up weakly, so the PMOS switch
that turns on gets a fast falling gate while its partner's gate rises slowly, and both conduct
around the crossing. The sink pair's inverters pull up hard and down weakly, for the same
effect on the NMOS pair. The current therefore always has a path, and the switches' common nodes
(nsrc, nsnk) no longer charge up while both are off. Each inverter pair loads UP, UPB, DN and DNB
with about the gate area of the switch it replaced. A pulse keeps its width, because its two
edges pass through the same pair of inverters with the roles swapped.

Once the gap was gone, the idle node's offset against VCP became the largest term. When a pair
moves its current from the idle node to VCP, the common node follows by that offset, and its
charge comes out of VCP. The five-transistor follower sits above VCP in weak inversion, by
13 mV at VCP = 0.45 V at ss_hot with the pair and loads at L = 2 um (20 mV at the old lengths).
The note "Idle node above VCP once the steering gap was gone" has the numbers, and the note
"Two-stage idle buffer rang with the loop" says why the buffer that removed the offset is not
in the cell.

The replica branch is now full size and every NMOS mirror on nref runs at L = 2 um, which cuts
the DC mismatch between source and sink (the note "Sink pair at L = 2 um against a 1 um
reference" says why all of them changed together).

## Figures

All figures are from the schematic, with the pdcp bench at 600 MHz on the committed cells.
Nominal runs are `signoff sim signoff/hundel.toml pdcp --corner C --samples 0` in
pump_pdcp_nom_C. Negative errors mean FB early, as in the loop bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static error, bottom / lock / top | -7.1 / +8.5 / +11.8 ps | -21.0 / +6.1 / +6.8 ps | -2.1 / +10.3 / +6.9 ps |
| detector path skew | -1.0 ps | -5.1 ps | -1.5 ps |
| pump term | -0.1 to +1.7 ps | -0.8 to +1.5 ps | -0.2 to +1.7 ps |
| stray charge, bottom / lock / top | -6.0 / +8.9 / +11.1 ps | -15.1 / +10.1 / +10.4 ps | -0.4 / +11.7 / +6.7 ps |
| charge at equal widths, bottom / lock / top | +0.07 / -0.41 / -1.07 fC | +0.10 / -0.48 / -0.55 fC | +0.01 / -0.44 / -1.28 fC |
| DC mismatch, bottom / lock / top | +0.03 / -0.12 / -0.37% | +0.14 / -0.17 / -0.23% | +0.08 / -0.02 / -0.54% |
| sink current, bottom / lock / top | 10.6 / 42.9 / 83.2 uA | 6.1 / 42.3 / 45.6 uA | 15.8 / 36.1 / 148 uA |
| reset overlap | 364 ps | 510 ps | 264 ps |

The design review's 10 ps before mismatch is met at ff_cold's bottom and top, at tt's bottom,
and at ss_hot's lock point and top. It is missed at tt's top (+11.8 ps), ff_cold's lock point
(+10.3 ps) and, by most, at ss_hot's bottom (-21.0 ps), which is the follower's offset in band
11. In band 00 the charge at equal widths is now negative (FB late), about -0.4 fC at the lock
point, and it has not been taken apart.

The cells before this change give -28.2 / -22.0 / -17.1 ps at tt in the same bench today
(run pump_pdcp_orig_tt), as in the figures further down. The detector path skew moved by
-1.4 ps at tt and -2.5 ps at ss_hot, because the inverters load scpd's outputs a little
differently from the switch gates. A version whose weak inverter devices were 3 to 5 times
larger in area moved it by +11 ps at ss_hot (attempt 9), so the path skew is sensitive to
cp's input load.

The pump draws 210 uA from VDD with IB = 100 uA in band 00 at VCP = 0.6 V (tt, DC, switches
idle, IB included), against 190 uA before, because the replica now carries the full pump
current. In band 11 it is 130 against 125 uA. In the last cycle of the bench (DN 80 ps wider
than UP), VCP moves by 1.26 / 2.85 / 4.60 mV peak to peak at the bottom, lock point and top at
tt, against 1.44 / 3.69 / 6.14 mV before, and the pump's current spikes reach 66 / 98 / 132 uA
against 46 / 86 / 136 uA. These come from scratch reruns of the two tt decks and a scratch DC
deck of cp alone.

The output range holds across the window. In the model bench's pump sweep (VCP = VCTRL, runs
pump_model_C) source and sink agree within 0.5% from 0.325 to 0.675 V in band 00 and
from 0.425 to 0.90 V in band 11 at tt, and from 0.30 to 0.675 V and 0.425 to 0.85 V at ss_hot.
Above that the source runs short of headroom, as before.

## Under mismatch

20 samples a corner (`signoff sim signoff/hundel.toml pdcp --corner C --samples 20`, runs in
pump_pdcp_mc_C, schematic, the worst of the three points in each sample):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mean | +6.6 ps | -10.1 ps | +11.0 ps |
| sigma | 26.2 ps | 36.5 ps | 15.5 ps |
| mean - 3 sigma, mean + 3 sigma | -72.1, +85.3 ps | -119.7, +99.5 ps | -35.6, +57.6 ps |
| worst sample | +52.6 ps | +57.2 ps | +44.4 ps |
| mean at bottom / lock / top | -6.2 / +10.6 / +10.0 ps | -21.3 / +8.0 / +3.8 ps | -2.1 / +11.0 / +6.3 ps |
| sigma at bottom / lock / top | 18.8 / 15.4 / 9.8 ps | 24.8 / 21.4 / 13.6 ps | 12.8 / 11.4 / 6.2 ps |
| detector path skew sigma, bottom / lock / top | 9.9 / 11.1 / 7.9 ps | 13.9 / 15.8 / 11.2 ps | 6.6 / 7.8 / 5.2 ps |
| sigma without the path skew, bottom / lock / top | 15.2 / 8.9 / 6.8 ps | 20.3 / 10.8 / 9.7 ps | 10.1 / 7.6 / 5.0 ps |
| DC pump mismatch sigma, bottom / lock / top | 1.25 / 1.30 / 0.71% | 1.13 / 1.02 / 0.76% | 1.29 / 1.63 / 0.66% |

Before this change the same bench gave a mean of -36.2 ps and a sigma of 27.3 ps at tt
(-118.1, +45.7 ps) with a DC mismatch sigma of 4.56 / 3.20 / 2.38% (run pump_pdcp_base_tt,
run on the cells as they were). The earlier run quoted further down has a similar mean at tt
(-39.6 ps) but a sigma of 13.1 ps, and the two have not been reconciled.

The row is missed at every corner, by 45 ps at tt, 80 ps at ss_hot and 18 ps at ff_cold. The
mean follows the nominal figures: the lock point and the top sit about +10 ps (FB late) in band
00, and ss_hot's bottom -21 ps in band 11. Because the three points now lie on both sides of
zero, the worst of three takes either sign from sample to sample, and the sigma of spe_ps is
larger than that of any single point.

Two sources make the spread. The detector path skew (scpd's flops and output stages, with the
two pbufs) has a sigma of 5.2 to 15.8 ps and is not in cp. The rest is largest at the window's
bottom, in band 11, where it is 10 to 20 ps, and it falls as the current rises, so it behaves
more like a fixed charge (0.13 fC at ss_hot) than a current ratio. In one ss_hot sample of
attempt 9, the charge at equal widths at the bottom was -0.39 fC. Taking the mismatch off cp's
devices left +0.01 fC, off MNS and MPS alone -0.13 fC, off the switches and their inverters
-0.24 fC, and off the replica or the trim pair nothing. The main source and sink therefore carry
most of it, but more than their DC mismatch figure of 1.1 to 1.8% accounts for at the bottom
(0.04 to 0.06 fC). Why the transient sees more has not been found. These reruns used tb/pdcp.py
on copies of the sample's netlist with mm_ok=0 on the chosen devices. The DC mismatch itself
fell from 2.4 to 4.6% to 0.7 to 1.6%.

Attempt 12 (with the two-stage buffer) gave +5.4 +- 20.2, -3.6 +- 28.9 and +1.3 +- 13.3 ps at
tt, ss_hot and ff_cold (-38.7 and +41.3 ps at ff_cold), from runs of the same bench whose
folders were later reused. A buffer without the offset and without a slow mode would therefore
bring ff_cold close to the row, but not tt or ss_hot, where the path skew and the bottom's
residual dominate.

## In the loop

The loop bench at tt (`signoff sim signoff/hundel.toml loop --corner tt`, pump_loop_tt,
schematic) locks on the committed cells: locked = 1, spe_ps = +2.6 ps (against -23.0 ps before),
dj_pp_ps = 0.06 ps, model_agreement 4.8%, power_mw = 5.64 and cycles_to_lock = 22. The loop at
ss_hot and ff_cold has not been run on these cells.

The model bench (`signoff sim signoff/hundel.toml model --corner C`, pump_model_C)
fits on these cells at every corner, and the committed model parameter sets come from these
runs. lock_time is 26 / 25 / 28 cycles (tt / ss_hot / ff_cold), loop_bandwidth 0.078 / 0.048 /
0.059, and beta runs from 0.056 to 0.211, 0.061 to 0.145 and 0.050 to 0.183. harmonic_lock gives
8 runs at ss_hot, as many as before this change. Whether they are the same runs was not checked.

## Attempts 4 onward

Each line is a copy of the cp schematic run through the pdcp bench with nominal devices, errors
at the window's bottom / lock point / top in ps,/pump_pdcp_vN_C for the scratch
copies vN. Attempts 12 and 14 ran in the project's own tree, into pump_pdcp_nom_C,
so attempt 14's runs replaced attempt 12's there. Attempts 9, 11 and 12 were also run under
mismatch.

| attempt | change in cp | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 4 | skewed inverters on every switch gate (v1: weak devices 0.3 and 0.15 um) | -13.7 / 0.0 / +2.4 | -30.8 / -0.1 / +0.8 | not run |
| 4 | same, weak devices 0.15 um at L 0.5 um (v2) | -10.8 / -1.1 / -2.9 | -26.0 / +1.7 / +2.0 | not run |
| 4 | same, weak devices 0.5 and 0.3 um (v3) | -11.8 / -0.1 / +2.5 | -29.1 / -0.1 / +0.8 | not run |
| 5 | inverters sized to the old gate loads (v5) | not run | -28.7 / +0.5 / +1.3 | not run |
| 5 | and the idle follower at L = 2 um (v4, v6 with the v1 inverters) | not run | -19.2 / +3.5 / +4.4 | not run |
| 6 | two-stage idle buffer, CC 5 um (v7) | not run | -4.1 / -1.6 / -1.2 | not run |
| 6 | two-stage idle buffer, CC 10 um (v8) | -3.0 / -1.0 / +2.3 | -3.5 / -1.2 / -0.9 | -4.4 / -0.6 / +9.0 |
| 7 | full-size replica, sink switches 2 um (v10) | not run | not run | -8.6 / -4.6 / +8.0 |
| 7 | full-size replica, sink switches 1 um (v12) | not run | not run | -3.6 / 0.0 / +10.1 |
| 8 | CC 14 um (v13), CI 12 um (v14), CI 16 um and CC 14 um (v15) | -2.1 / -1.0 / +0.8 (v15) | -2.9 / -1.6 / -1.3 (v15) | top +5.2, +4.6, +1.1 |
| 9 | v15 with the weak inverter devices at 1.5 by 0.4 um and 0.6 by 1 um (v16) | not run | not run | not run |
| 10 | v16 with MNS and MRN at 16 by 2 um against MND at 8 by 1 um (v17) | not run | +25.8 / +6.9 / +8.5 | +10.5 / +7.6 / +7.5 |
| 11 | v16 with every nref mirror at L = 2 um (v18) | not run | +7.5 / +1.1 / +1.2 | +3.8 / +5.5 / +1.6 |
| 12 | v15's inverters with v18's mirrors (committed, then changed) | +0.1 / +1.9 / +1.8 | -0.5 / +0.4 / +0.5 | -1.1 / +1.5 / +0.9 |
| 13 | attempt 12 in the transistor loop at tt | rang, locked = 0 | not run | not run |
| 14 | attempt 12 with the five-transistor follower at L = 2 um and CI 8 um (committed) | -7.1 / +8.5 / +11.8 | -21.0 / +6.1 / +6.8 | -2.1 / +10.3 / +6.9 |

Attempt 4 removed the gap and brought the lock point and the top within 3 ps, but the bottom
stayed at -11 to -14 ps at tt and -26 to -31 ps at ss_hot. That was the idle follower's offset,
which L = 2 um only halved (attempt 5) and the two-stage buffer removed (attempt 6). At ff_cold's
top the buffer then recovered too slowly from the switches' gate kicks, which attempts 7 and 8
fixed with a larger CI and CC. The runs and the DC sweeps behind attempts 5 to 8 are in the note
"Idle node above VCP once the steering gap was gone".

Attempt 9 made the weak inverter devices larger so that their mismatch would move the pulse
edges less. Under mismatch at tt the sigma went from 23.4 (v15, pump_pdcp_v15_tt_mc)
to 21.6 ps (run pump_pdcp_v16_tt_mc), which is within the scatter of 20 samples. It
loaded DN with about five times its old gate area, which moved the detector path skew from -5.1
to +6.1 ps at ss_hot, and the model bench's blind-time trials at ss_hot then failed, because DN
rose 5 ps after the instant at which the bench samples it (a model bench run at ss_hot whose
folder was later reused). Attempt 12 returned to attempt 8's inverters.

Attempt 10 failed because equal W/L at two lengths is not an equal current in weak inversion
(note "Sink pair at L = 2 um against a 1 um reference"), and attempt 11 fixed that. Under
mismatch attempt 11 gave a DC mismatch sigma of 1.12 / 0.80 / 0.70% at ss_hot against 1.78 /
1.13 / 1.27% for attempt 9 (run pump_pdcp_v18_mc_ss_hot against an attempt 9 run whose
folder was later reused), and a static error of +6.5 +- 28.9 ps against +10.7 +- 32.2 ps.

Attempt 12 met the review's 10 ps at every point and corner, but in the loop bench at tt its
two-stage idle buffer held the loop in a limit cycle of about 33 ns (note "Two-stage idle buffer
rang with the loop"). The loop run's folder was later reused. Attempt 14 puts back the
five-transistor follower, at L = 2 um, and locks in the loop at tt.


## The cell before make-before-break

These sections describe the cell with the original switches, quarter-size replica and
five-transistor follower, from the earlier runs named there.

### Figures

All figures are from the schematic, with the pdcp bench (`signoff sim signoff/hundel.toml pdcp
--corner C --samples 0`, nominal devices) at 600 MHz. The bench and its terms are described in
the note on the pdcp bench. Negative errors mean FB early, as in the loop bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| window (vwin's references, 15 mV inward) | 0.513 to 0.685 V | 0.475 to 0.641 V | 0.531 to 0.715 V |
| reset overlap | 362 ps | 508 ps | 263 ps |
| static error, bottom / lock / top | -28.2 / -22.0 / -17.1 ps | -49.9 / -31.7 / -30.7 ps | -23.2 / -19.9 / -12.0 ps |
| sink current, bottom / lock / top | 11.6 / 50.1 / 95.2 uA | 7.2 / 49.4 / 52.7 uA | 19.7 / 45.2 / 163.7 uA |
| charge at equal widths, bottom / lock / top | 0.34 / 1.14 / 1.72 fC | 0.35 / 1.45 / 1.50 fC | 0.48 / 0.95 / 2.18 fC |
| detector path skew | 0.5 to 0.8 ps | -2.6 to -2.5 ps | 0.4 to 1.0 ps |
| pump term (DC mismatch -0.1 to +0.36%) | -0.6 to -0.4 ps | -1.0 to +0.5 ps | -1.0 to -0.6 ps |
| stray charge, bottom / lock / top | -28.5 / -22.1 / -17.5 ps | -46.4 / -29.5 / -28.7 ps | -22.8 / -19.3 / -12.4 ps |
| FB's buffer against PH0's (MIM dummy against 200 fF) | +0.2 ps | +5.3 ps | -2.6 ps |

The lock point agrees with the loop bench (-23.0, -32.1 and -18.3 ps at 600 MHz) within 1.6 ps.
The design review (second round) asks for 10 ps or less before mismatch at the window's bottom,
middle and top at every corner; the bench runs the lock point in place of the middle, which it
does not run. No point at any corner meets 10 ps, and ss_hot at the window's bottom is over the
40 ps limit of the row before any mismatch.

The dummy term is not part of spe_ps, which is taken at the buffer outputs. At ss_hot the MIM
dummy (cap_wcs) makes FB's buffer 5.3 ps slower than PH0's with its 200 fF lane load, so a lane
at tap 8 would be 5.3 ps earlier still.

### Under mismatch

20 samples a corner (`signoff sim signoff/hundel.toml pdcp --samples 20 --corner C -j 3`,
schematic, the worst of the three points in each sample):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mean | -39.6 ps | -59.8 ps | -29.8 ps |
| sigma | 13.1 ps | 18.1 ps | 10.1 ps |
| mean - 3 sigma, mean + 3 sigma | -78.9, -0.2 ps | -114.1, -5.5 ps | -60.1, +0.5 ps |
| worst sample | -69.7 ps | -99.6 ps | -50.7 ps |
| sigma at bottom / lock / top | 21.5 / 11.3 / 15.2 ps | 27.8 / 15.0 / 21.2 ps | 15.3 / 9.2 / 9.8 ps |
| detector path skew sigma | 9.5 to 11.7 ps | 13.5 to 16.6 ps | 6.5 to 8.3 ps |
| FB's buffer against PH0's, sigma | 3.6 to 4.4 ps | 4.2 to 5.4 ps | 3.0 to 3.9 ps |
| DC pump mismatch sigma | 2.4 to 4.6% | 2.3 to 4.0% | 2.2 to 4.8% |
| CPU a sample (mean, largest) | 38.2, 47.2 s | 36.3, 41.2 s | 35.8, 39.6 s |

The samples ran three at a time with 9 to 12 ngspice runs on the machine in all.

The row (within 40 ps, mean +- 3 sigma) is missed at every corner, and so is its stretch. The
spread alone uses up the row: 3 sigma is 30 ps at ff_cold, 39 ps at tt and 54 ps at ss_hot.
The spread comes from three sources: the detector path skew (scpd's REF and FB flops and their
output stages), the pump's DC mismatch on the long reset overlap (each 1% is 3.6
ps at tt and 5.1 ps at ss_hot), and the stray charge. The DC pumps are other devices than the
transient's, so the split of a single sample is only indicative; the path skew comes from the
same copy. Keeping the worst of three independent copies also widens the spread over that of one
die.

### Cause

The charge at equal widths grows with the pump current. Divided by the sink current it is 29,
23 and 18 ps at tt, so it behaves as if the source ran about 20 ps longer than the sink in each
pulse. The DC mismatch accounts for under 1 ps of it.

A run with the internal nodes saved (tt, lock point, nominal devices) shows why. UP and UPB cross
near VDD/2, where the source switches MUP and MUPI (PMOS, source at about 0.79 V) are both off,
and DN and DNB cross where MDN and MDNI (NMOS, source at about 0.38 V) are both off. In that gap
each current source charges its own drain node: nsrc rises from 0.79 to 0.89 V at turn-on and to
0.84 V at turn-off, and nsnk falls from 0.38 to 0.29 V at turn-on and to 0.20 V at turn-off. We
read this as follows. At turn-on the stored charge then flows into VCP and little is lost. At
turn-off it flows into the idle node, so each current stops feeding VCP at the start of its gap.
The sign of the charge, and nsnk's larger swing on the smaller node, point to the sink's gap at
turn-off as the longer one, so VCP gains charge in every cycle and the loop answers with FB
early. The what-if runs below support this, since shortening the sink's gap cuts the charge.

### Attempts 1 to 3: the sink switches

These are what-if runs of the same bench on scratch copies of the cp netlist (nominal devices,
schematic). None of them was kept.

| change in cp | worst at tt | worst at ss_hot | worst at ff_cold | note |
|---|---|---|---|---|
| none | -28.2 ps | -49.9 ps | -23.2 ps | |
| MUP, MUPI 1 um (from 2 um) | +42.7 ps (top) | not run | not run | the source runs out of headroom at the window's top |
| MUP, MUPI 1.5 um | -26.8 ps | not run | not run | |
| MDN, MDNI 2 um (from 1 um) | -13.1 ps | -29.6 ps | not run | most of the gain is a DC mismatch of -1 to -3.4%, because the replica's MRD was left at 0.3 um |
| MDN, MDNI 3 um, MRD 0.75 um | -13.8 ps | -24.4 ps | -12.1 ps | stray term -10 to -23 ps; DC mismatch -0.1 to -1.8% |
| MDN, MDNI 4 um, MRD 1 um | not run | -18.3 ps | not run | bottom -14.2 ps, top -15.8 ps |

Wider sink switches need less gate overdrive, which shortens the sink's gap, and scaling the
replica's sink switch with them keeps the trim loop matched. At 3 um the error falls by about
half at every corner, and at 4 um ss_hot falls from -49.9 to -18.3 ps, but neither reaches 10 ps.
The wider switches also load DN and DNB more, which these runs include. Removing the gap itself
was the change we expected to reach 10 ps, with steering pairs that overlap (make before break).
It was made inside cp alone, as attempts 4 onward above, and scpd's output stage is unchanged.
