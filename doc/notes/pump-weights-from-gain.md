# Pump band weights and the upper precharge tap from the line's gain

Near lock the loop corrects a fraction beta of the phase error every reference cycle, with

    beta = Icp |dtau/dV| / (C1 + C2)

where tau is the line's delay in the band and Icp the pump current at the lock point
(architecture, section Control window and loop gain). The period does not appear on its own,
but it sets the lock point, and with it the VCTRL at which the gain is read. cp makes Icp from
the replica current IB through legs of whole 2 um fingers against the 48 of its input diode, so
a band with n units gets Icp = n IB / 48, give or take the mirror error of that band. We
therefore write

    beta = n g(V),   g(V) = (Icp / n) |dtau/dV| / (C1 + C2)

where g is the beta of one pump unit. The line, rbias and the filter set g, and the number of
units is the only thing a band can choose. The present cell has legs A, B, C and D of 6, 4, 3 and 1
fingers, so bands 00 to 11 get 14, 8, 5 and 4 units.

tb/pump_weights.py works all of this out from model parameter files. With no arguments it reads
the committed files of tt, ss_hot and ff_cold, and it takes any other fit as an argument (for
example the model_params.txt of a crossing's model run). Every figure in this note is from the
model, on parameters fitted to the schematic blocks.

## Which gain

The gain that counts is the one at the lock points the loop can hold. We take the same points as
the model bench's bandwidth runs: five VCTRL points across the keep window whose frequency falls
between 300 and 600 MHz, and the five bench frequencies in every band whose acquire window holds
them. At each point g uses the slope of the line table over 20 mV either side, and the mean of
the band's source and sink current divided by the band's present units, so each band keeps its own
mirror error when its units change. This is tb/model.py's own beta, divided by the units.

| band | lowest unit beta (x 1000) | where | highest unit beta (x 1000) | where | spread |
|---|---|---|---|---|---|
| 00 | 6.20 | ss_hot, 0.615 V, 600 MHz | 17.48 | tt, 0.499 V, 466 MHz | 2.82 |
| 01 | 9.17 | ss_hot, 0.670 V, 424 MHz | 28.90 | ff_cold, 0.543 V, 525 MHz | 3.15 |
| 10 | 12.27 | tt, 0.715 V, 493 MHz | 41.79 | ff_cold, 0.543 V, 375 MHz | 3.41 |
| 11 | 14.21 | ff_cold, 0.746 V, 587 MHz | 53.06 | ff_cold, 0.548 V, 300 MHz | 3.73 |

The highest gain of a band lies in the lower part of the window and the lowest in its upper part.
Within one band and one corner the gain falls by close to 4:1 across the keep window. At tt in
band 00 the delay falls from 2148 to 945 ps between the window's ends, its slope from 16.4 to
1.6 ns/V, while the pump current rises from 46 to 123 uA, so g falls 3.8:1. The planned range of
0.15 to 0.33 leaves 2.2:1 for window, band and corner together. No choice of units can hold it,
because the units scale a band's whole spread and the spread of every band alone is wider.

The gains of the bands at equal VCTRL stand in a nearly fixed ratio, the ratio of their loads.
At tt one unit of band 01, 10 and 11 gives 1.8, 2.8 and 3.7 times the beta of one unit of band
00, within about 10 % across the window. So the units can set the band-to-band part of the
spread, and only that.

## The rule

Each band gets the most units that keep its highest beta, over its lock points at every corner,
at or under a cap:

    n = floor(beta_cap / max g)

The cap is 0.25. In the model runs below, bw_ratio came out at 0.33 to 0.38 times the highest
beta of the corner, so 0.25 keeps loop_bandwidth at 0.095 or under against its limit of 0.1. The high end
of beta sets a row, while the low end costs cycles that the model bench then counts, so we round
down. The units must also come from the legs through the band decoder (band 00 turns on A, B, C
and D, band 01 B, C and D, band 10 B and D, band 11 C and D), which gives

    A = n00 - n01,   B = n01 - n11,   C = n01 - n10,   D = n10 + n11 - n01

with every leg zero or more. The tool prints the units of the rule, the legs, and the beta range
they give in each band. It also prints the units that put each band's spread geometrically in the
middle of 0.15 to 0.33, rounded up or down to the set the legs can build with the smallest miss.

On the committed files:

| band | present units | beta now | capped at 0.25 | centred in 0.15 to 0.33 | beta centred |
|---|---|---|---|---|---|
| 00 | 14 | 0.087 to 0.245 | 14 | 21 | 0.130 to 0.367 |
| 01 | 8 | 0.073 to 0.231 | 8 | 13 | 0.119 to 0.376 |
| 10 | 5 | 0.061 to 0.209 | 5 | 10 | 0.123 to 0.418 |
| 11 | 4 | 0.057 to 0.212 | 4 | 8 | 0.114 to 0.424 |

The rule gives back exactly the units that were set by hand (legs 6, 4, 3 and 1), so the present
weights already take the band-to-band part out. The spread that the pending item beta_spread
lists (0.057 to 0.245 on these files) is the spread inside each band. Band 10, with a highest gain
of 41.79, sits at 5.98 units under the cap and rounds down to 5, so it is the band closest to
gaining a unit.

## Model what-ifs

To see what the rows make of other units, `tb/pump_weights.py --scaled UNITS` writes the
committed files with each band's pump tables scaled from the present units, and
`tb/model.py --params FILE` runs the model on them (Verilator only, no block benches). Only the
pump currents change, so a cell built with other legs would also move the mirror errors and the
stray charge a little.

| units, bands 00 to 11 | corner | lock_cycles (MHz, band) | bw_ratio (band, MHz) | beta | run |
|---|---|---|---|---|---|
| 14, 8, 5, 4 (present) | tt | 26 (300, 10) | 0.088 (00, 466) | 0.061 to 0.245 | d3_whatif_base_tt |
| | ss_hot | 28 (300, 01) | 0.056 (00, 375) | 0.073 to 0.166 | d3_whatif_base_ss_hot |
| | ff_cold | 24 (450, 10) | 0.079 (01, 525) | 0.057 to 0.231 | d3_whatif_base_ff_cold |
| 21, 13, 10, 8 (centred) | tt | 22 (600, 00) | **0.121** (00, 466) | 0.123 to 0.367 | d3_whatif_21_13_10_8 |
| | ss_hot | 19 (450, 00) | 0.085 (00, 375) | 0.119 to 0.249 | |
| | ff_cold | 19 (525, 01) | **0.160** (11, 300) | 0.114 to 0.424 | |
| 14, 8, 6, 5 | tt | 23 (450, 01) | 0.088 (00, 466) | 0.074 to 0.245 | d3_whatif_14_8_6_5 |
| | ss_hot | 28 (300, 01) | 0.056 (00, 375) | 0.073 to 0.166 | |
| | ff_cold | 20 (600, 01) | 0.094 (11, 300) | 0.071 to 0.265 | |
| 14, 8, 6, 4 | tt | 23 (450, 01) | 0.088 (00, 466) | 0.062 to 0.245 | d3_whatif_14_8_6_4 |
| | ss_hot | 28 (300, 01) | 0.056 (00, 375) | 0.073 to 0.166 | |
| | ff_cold | 22 (300, 11) | 0.085 (10, 375) | 0.057 to 0.251 | |
| 14, 8, 5, 5 | tt | 26 (300, 10) | 0.088 (00, 466) | 0.061 to 0.245 | d3_whatif_14_8_5_5 |
| | ss_hot | 28 (300, 01) | 0.056 (00, 375) | 0.073 to 0.166 | |
| | ff_cold | 24 (450, 10) | 0.094 (11, 300) | 0.071 to 0.265 | |

Every run gave harmonic_locks 0. Centring the spreads in the planned range meets the 24-cycle
acquisition target at all three corners, but misses loop_bandwidth at tt and ff_cold, as the rule
expects. The unit that helps is band 10's. With 6 units there (legs 6, 4, 2 and 2) tt locks in 23
cycles in place of 26 and ff_cold in 22 in place of 24, while loop_bandwidth stays at 0.088 and
0.085. Band 10's highest beta is then 0.251, at the cap, which is why the rule's 5.98 rounds
down. A unit more in band 11 alone gains nothing and raises ff_cold's loop_bandwidth to 0.094.
At ss_hot nothing moves, because its worst lock is in band 01 at 300 MHz. We did not change cp.
The slow and cold crossing below bears on whether band 10 can take the unit.

## At the slow and cold crossing

The model bench at ss_cold (ss, 1.14 V, -40 C, run d3_model_ss_cold, one run) gave lock_time 31
cycles (375 MHz, band 01) against 32, loop_bandwidth 0.099 (band 00, 398 MHz, beta 0.269)
against 0.1, and beta from 0.041 to 0.269. Both rows are met by a cycle and by 0.001. With its fit
beside the committed three, the tool puts band 00's highest gain at ss_cold (19.22 at 0.544 V)
and the lowest gains of bands 01 to 11 at ss_cold too, at the top of the window (0.728 V). The
spreads grow to 3.10, 5.69, 4.28 and 3.84. The rule at the 0.25 cap then gives 13, 8, 5 and 4
units (legs 5, 4, 3 and 1), one unit less in band 00, which would take lock cycles where ss_cold
has none to spare. Band 10's extra unit of the what-ifs above would not raise the highest beta
at ss_cold, whose bandwidth is set in band 00, but it was not run there. So with four corners no
set of units keeps both rows with margin, and the spread inside band 01 at ss_cold (5.7:1) is
the first thing to cut, in the line or the window, not in the pump.

## Precharge tap of bands 01 to 11

Bands 01 to 11 precharge from the ladder tap vpreup, 15 um of RT above vpre (note "Precharge level
by band"). This tap follows the line's delay near the window's top rather than its gain. A band
released with a delay over T plus the detector's blind time settles at 2T, and every millivolt
above the window costs cycles, because the gain there is small. So the tap is the lowest level at
which every harmonic run of bands 01 to 11 (every bench frequency at which the band's delay at VDD
is under one period) starts at least a margin below T plus the model's blind time, at every
corner. The two committed levels give the ladder's step, 5.0 to 5.6 mV per um of RT, which turns
the level into a tap position. The tool uses 100 ps of margin unless told otherwise.

| corner | level now | slack now, bands 01 / 10 / 11 (ps) | level for no margin | tap | level for 100 ps | tap |
|---|---|---|---|---|---|---|
| tt | 0.789 V | 819 / 301 / 286 | 0.703 V | -1.4 um | 0.728 V | 3.5 um |
| ss_hot | 0.738 V | 266 / 351 / 67 | 0.728 V | 12.9 um | 0.744 V | 16.1 um |
| ff_cold | 0.828 V | 1146 / 819 / 467 | 0.658 V | -15.4 um | 0.679 V | -11.7 um |

At ss_cold (run d3_model_ss_cold) the present tap leaves 809 / 427 / 501 ps, and the
level for 100 ps lies 3.3 um below vpre. ss_hot sets the tap, through band 11 at 300 MHz. The present 15 um leaves 67 ps there in the
model, which reads band 11's start on its 50 mV grid about 300 ps longer than the transistors do
(pending item model_line_grid), so the real slack is larger. Band 00 precharges from vpre itself,
whose level follows vwin's VHI ladder, and its bound is the start margin (row start_margin), which
the start-up bench holds.

## For a new cell

For a new dcell or the drawn line, the steps are:

1. `make model-params` and `make crossings` (or the model bench alone at the crossings) on the new
   cell, so that every corner has a fit.
2. `tb/pump_weights.py` with every fit as an argument. It prints the units, the legs and the tap.
3. The legs in cp's schematic (ng and w of MLA to MLD, with 0.5 um of switch width a unit) and RT
   with RU in lf's, then the model, loop, pdcp and start-up benches again.

The design review's third round (T6) found that a faster drawn cell missed model_agreement at
ss_hot with the hand-set weights. That cell's fit was not kept, so we could not run the tool on it.
