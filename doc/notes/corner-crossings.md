# Corner crossings

The table's three corners pair slow devices with low supply, heat and worst-case passives, and
fast devices with high supply, cold and best-case passives. The specification's supply and
temperature ranges (1.14 to 1.26 V, -40 to 125 C), with the PDK's device and passive corners,
also allow the crossings below, and the specification asks for each block's shortest bench to be
run there once before the corners count as closed. We ran them outside CI, on the schematic with
nominal devices.

## Crossings

| corner | devices | VDD | temperature | res, cap, hbt | why |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs | slow and cold |
| ff_hot_low | ff | 1.14 V | 125 C | bcs | fast and hot at low supply |
| ss_hot_bcs | ss | 1.14 V | 125 C | bcs | slow devices with the smallest band loads, at the temperature where the line is slowest (range_high, the pump at the window bottom) |
| ss_cold_bcs | ss | 1.14 V | -40 C | bcs | the same at the temperature where the start margin is smallest |
| ff_cold_wcs | ff | 1.26 V | -40 C | wcs | fast devices with the largest band loads (band_overlap), at the temperature where range_low and the start margin are tightest |
| ff_hot_low_wcs | ff | 1.14 V | 125 C | wcs | the same at the other temperature |

Which temperature is worse depends on the block, so each passive crossing was run at both of its
device corner's temperatures. For the line, ss_hot is slower than ss_cold (fmax 644.8 against
868.1 MHz) and ff_cold faster than ff_hot_low (fmin 260.3 against 137.0 MHz). For the pump the
window bottom is worst hot. For the start margin ss_cold is worse than ss_hot (-23.0 against
370.0 ps) and ff_cold worse than ff_hot_low (23.1 against 345.1 ps). div4 has no passives.

## Running them

tb/crossings.toml includes signoff/hundel.toml and adds the six corners. It is kept out of
signoff/ because every row without a corners list (range_low, range_high, band_overlap,
divider_speed, start_margin, tap_spacing_systematic, supply_jitter and the model and loop rows)
would otherwise run at all six in CI. One bench at one crossing, from the project's root after
`make netlists`:

```
signoff sim tb/crossings.toml startup --corner ss_cold --samples 0 --out crossings_startup_ss_cold
```

`--samples 0` runs pdcp with nominal devices and changes nothing for the other benches.
`make crossings` runs tuning, div4, pdcp, flags, startup and model at all six crossings one after
another into build/crossings/, and fails at the end if any run missed a row or stopped. The 29 runs that
finished took 44 CPU minutes of ngspice (tuning about 55 s, div4 45 s, pdcp 16 to 37 s, flags
117 to 180 s, startup 148 to 204 s).

Two benches need a figure per corner. pdcp takes the lock level at 600 MHz, which for a crossing
comes from the tuning bench there, in the fastest band that holds 600 MHz and midway between
interpolating in delay and in frequency (at ss_cold_bcs from the scratch tuning run described
below). That rule puts the three table corners within 5 mV of
their loop-bench levels. startup centres its blind-time trials on a guess, which for a crossing
is 2.3 times the reset overlap of the pdcp bench there. The measured blind time was 2.24 to 2.36
times that overlap at every corner run, so each guess fell well inside the trials' 150 ps either
side. A new crossing needs both entries before these two benches will run there.

The model bench needs nothing per corner. A crossing has no committed parameter file, so the
bench runs its own line deck there and tries the detector's whole grid of blind-time and ARM
gaps. Its rows lock_time, loop_bandwidth, harmonic_lock and out_of_range carry no corners list
and are judged at the crossing, while model_params_case and model_line_case stay at the table
corners. The run folder's model_params.txt is the crossing's fit, which tb/pump_weights.py reads
beside the committed files (note "Pump band weights and the upper precharge tap from the line's
gain").

## Results

The figures below are from the kit-flop detector. Since scpd's PFD core became two
transistor-level halves, only the startup bench has been run again at the crossings: start_margin
is met at all six, from 405 ps at ss_cold_bcs to 765 ps at ss_hot_bcs (the start-up bench note has
the table). The flags and pdcp benches have not been run there with the new detector.

Each run is named crossings_BENCH_CORNER (for example
crossings_pdcp_ss_cold). The table corners were run the same way with
tb/crossings.toml. Their tuning, div4 and flags figures equal the last CI run's, and their pdcp
figures equal the nominal ones already recorded for the static error target. The last CI run
gave start margins of 125, 369 and 24 ps.

| corner | fmin (MHz) | fmax (MHz) | overlap (%) | div4 (MHz) | flag errors | pdcp SPE, worst / lock (ps) | start margin (ps) |
|---|---|---|---|---|---|---|---|
| row | at most 300 | at least 600 | at least 10 | at least 720 | 0 | (nominal, no row) | at least 100 |
| tt | 162.5 | 1006.3 | 29.1 | 3200 | 0 | -28.2 / -22.0 | 128.0 |
| ss_hot | 93.6 | 644.8 | 23.8 | 2000 | 0 | -49.9 / -31.7 | 370.0 |
| ff_cold | 260.3 | 1464.5 | 28.8 | 4000 | 0 | -23.2 / -19.9 | 23.1 |
| ss_cold | 141.6 | 868.1 | 27.3 | 2000 | 0 | -31.3 / -24.4 | **-23.0** |
| ff_hot_low | 137.0 | 852.1 | 39.1 | 3200 | 0 | -44.3 / -25.0 | 345.1 |
| ss_hot_bcs | 111.0 | 655.7 | 26.0 | 2000 | 0 | -44.5 / -24.6 | 352.5 |
| ss_cold_bcs | bench stopped (169.1) | (876.3) | (29.3) | 2000 | 0 | -23.8 / -15.0 | **-30.3** |
| ff_cold_wcs | 224.6 | 1457.3 | 26.8 | 4000 | 0 | -24.9 / -21.5 | **40.1** |
| ff_hot_low_wcs | 114.9 | 841.7 | 38.3 | 3200 | 0 | -46.0 / -27.9 | 352.7 |

The div4 bench steps its input, so its figure is the last step that counted right. The pdcp
figure is the static phase error at the worst of its three bias points (always the window bottom
in band 11) and at the lock point. The row static_phase_error judges mean and 3 sigma over 20
mismatch samples, which were not run here.

| corner | band ranges 00 / 01 / 10 / 11 (MHz) | vwin trips VLO / VHI (V) | start level (V) | band 00 start / blind time (ps) | LONG / SHORT threshold (T) |
|---|---|---|---|---|---|
| tt | 504-1006 / 305-651 / 214-467 / 162-356 | 0.498 / 0.700 | 0.709 | 953 / 825 | 1.144 / 0.856 |
| ss_hot | 320-645 / 182-396 / 126-276 / 94-207 | 0.460 / 0.656 | 0.663 | 1507 / 1137 | 1.144 / 0.856 |
| ff_cold | 765-1465 / 483-985 / 335-722 / 260-563 | 0.516 / 0.730 | 0.743 | 643 / 620 | 1.144 / 0.881 |
| ss_cold | 443-868 / 274-564 / 192-400 / 142-304 | 0.543 / 0.715 | 0.723 | 1122 / 1145 | 1.144 / 0.844 |
| ff_hot_low | 399-852 / 246-556 / 181-400 / 137-309 | 0.404 / 0.616 | 0.627 | 1107 / 762 | 1.144 / 0.881 |
| ss_hot_bcs | 339-656 / 207-427 / 143-309 / 111-233 | 0.468 / 0.662 | 0.665 | 1488 / 1136 | 1.144 / 0.856 |
| ss_cold_bcs | (459-876 / 302-594 / 218-436 / 169-340) | (0.549 / 0.719) | 0.724 | 1105 / 1136 | 1.144 / 0.844 |
| ff_cold_wcs | 738-1457 / 437-935 / 301-659 / 225-503 | 0.510 / 0.726 | 0.741 | 648 / 608 | 1.144 / 0.881 |
| ff_hot_low_wcs | 377-842 / 217-521 / 153-362 / 115-265 | 0.396 / 0.610 | 0.624 | 1120 / 767 | 1.144 / 0.881 |

The flag thresholds are the ones nearest their bounds (LONG set from 1.0875 to 1.1625 T, SHORT
from 0.8375 to 0.9125 T). Figures in parentheses come from the scratch run described below.

### Model bench at ss_cold

One model bench run at ss_cold (run d3_model_ss_cold, model fitted to the schematic blocks, line
deck run by the bench, 445 CPU-s):

| figure | ss_cold | row |
|---|---|---|
| lock_cycles (worst frequency, band) | 31 (375 MHz, 01) | lock_time, at most 32 |
| bw_ratio (band, frequency) | 0.0989 (00, 398 MHz) | loop_bandwidth, at most 0.1 |
| beta_min to beta_max | 0.041 to 0.269 | planned 0.15 to 0.33, no row |
| harmonic_locks | 0 of 128 | harmonic_lock, 0 |
| unflagged_out_of_range | 0 | out_of_range, 0 |
| fmin to fmax (keep window) | 127.5 to 903.3 MHz | |

Both loop rows are met, by one cycle and by 0.001. The other five crossings were not run with the
model bench.

## What missed or stopped

**start_margin at ss_cold and ss_cold_bcs.** Band 00 starts at 1122 ps and 1105 ps, while scpd
is blind for 1145 ps and 1136 ps after the REF edge that ends the first comparison, so the
margin is negative (-23.0 and -30.3 ps against the 100 ps asked). Our first reading is that the
two sides scale differently with temperature. The line's window follows the starving device's
threshold (0.369 V at ss_cold against 0.262 V at ss_hot), so at the start level the cell runs at
a similar overdrive (0.35 V against 0.40 V) with the higher mobility of the cold, and band 00
starts 385 ps earlier than at ss_hot. scpd's flops and reset gates swing the full 1.14 V, and
their higher threshold at -40 C takes back what the mobility gives them. Their blind time (1145
against 1137 ps) and reset overlap (497 against 508 ps) hardly move from ss_hot. With bcs
passives the line is a little faster again.

The IP still came out of release the right way in scratch copies of the startup bench's band 00
run with more cycles after release (tb/startup.py's deck, run from
crossings_scratch/release). At 300 MHz the first DN pulse lasts about 2.2 ns, which
stretches the line by 35 ps (ss_cold) and 45 ps (ss_cold_bcs) before the next FB edge, so that
edge lands 12 to 15 ps outside the blind time and VCTRL falls toward the window bottom as it
should. At 600 MHz the first DN pulse is only about 0.55 ns. At ss_cold the loop still moved the
right way (VCTRL from 0.724 V to 0.621 V in 24 cycles, toward the 0.607 V lock level), but at
ss_cold_bcs one FB edge was lost. Two UP pulses then shortened the line from 1123 to 1100 ps
(VCTRL up by 13 mV), after which the pairing came back and VCTRL fell to 0.624 V in the same 24
cycles. The row is missed at both corners, and the start is only a few picoseconds from the
failure described in the note "Loop: band 00 at 600 MHz stays at minimum delay". The same fixes
as for ff_cold apply: a shorter blind time in scpd (at most 1005 ps at ss_cold_bcs), an FB flop
that keeps an edge arriving during its reset, or a start level lower in band 00. The last is
bounded by the line, which must still start below one period for a reference at the top of the
band.

**start_margin at ff_cold_wcs.** 40.1 ps, against 23.1 ps at ff_cold itself, which is already
listed. Band 00 carries no switched MIM load, so wcs capacitors lengthen its start delay by only
5 ps, and the blind time is 12 ps shorter.

**The tuning bench stops at ss_cold_bcs.** ngspice gives up with "Timestep too small" at 2.409
ns, just after the supply ramp and before the first clock edge, on node vdd. The same deck
stopped at the same time with the step limit at 0.6 ns, and ran through at 1 ps (first 3 ns) and
at 0.1 ns (whole run). Nothing in the circuit moves fast there (VBP settles by under 0.1 V/ns),
so we read it as a numerical failure of the coarse-step bench and not of the line. The 0.1 ns
run (run crossings_scratch/ssbcs_tuning, figures worked out with tb/tuning.py's own
functions) meets every row: fmin 169.1 MHz, fmax 876.3 MHz, overlap 29.3 %. The same 0.1 ns deck
at ss_cold (run crossings_scratch/sscold_tuning01) gave 146.2, 868.2 MHz and 28.3 %
against the bench's 141.6, 868.1 MHz and 27.3 %. The bench's 1.2 ns step therefore moves band
11's slow end by about 3 % at ss_cold, more than the 1 % found at tt.

## Near misses

Two more figures came close at the crossings without missing a row:

- The pump's nominal static phase error at the window bottom is -44.3, -44.5 and -46.0 ps at
  ff_hot_low, ss_hot_bcs and ff_hot_low_wcs, close to ss_hot's -49.9 ps. Heat sets it more than
  the device corner does. These figures are nominal. static_phase_error, judged under mismatch,
  is already missed at all three table corners.
- At ss_cold and ss_cold_bcs SHORT sets at its set point (0.8375 T) but no longer one T/80 step
  inside it (0.85 T), where tt and ss_hot still set at 0.85 T and ff_cold at 0.875 T. There was
  no wrong flag.

## Not run

The start bench (start_race) was not run at any crossing, because startup is the shorter of the
two. pdcp ran without mismatch samples. The taps, spacing, supply, kick and loop benches
were not run at the crossings, the model bench only at ss_cold, and no other supply or temperature was tried.
