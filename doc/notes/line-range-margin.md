# Range margin of the fastest band

Band 00 of the cell as built reached 644.8 MHz at the top of the window at ss_hot, 7% over 600 MHz. A drawn and extracted line on this kit runs at 0.45 to 0.8 of its schematic speed, so the design review of the plan (second round, R8) asks for 750 MHz at ss_hot in the schematic. We tried three changes to dcell. The third reaches 786.7 MHz with every tuning row met at all three corners, but it slows acquisition to the lock_time limit at ss_hot, so the cell is unchanged and the range margin is still open. Every figure here is from the schematic.

## What loads band 00

In band 00 each output carries the drains of its own switches, the next cell's switch gates, the keepers, the pbuf dummy on OUTN and the six open band gates. The range is bounded from both sides. Band 00 must be fast at ss_hot, while band 11 must stay at or below 300 MHz at the bottom of the window at ff_cold (260.3 MHz now), and adjacent bands must overlap by 10%. Making the whole cell stronger moves both ends together, so range comes from taking fixed load off the outputs and letting larger units make up band 11.

We took parts out of the cell in scratch copies of the tuning deck to see what they cost (band 00 at the top of the window, ss_hot):

| change (scratch, tuning deck at ss_hot) | fmax (MHz) | overlap (%) | folder |
|---|---|---|---|
| none | 644.8 | 23.8 | range_scratch/ident_ss_hot |
| keepers removed | 739.3 | 15.5 | range_scratch/nokeep_ss_hot |
| band gates and units removed | 753.9 | | range_scratch/noband_ss_hot |
| PMOS gate halves turned, drain on the output | 658.7 | 22.7 | range_scratch/swapptg_ss_hot |
| switches halved (3u and 6u) | 777.3 | -10.3 | range_scratch/halfsw_ss_hot |

The open band gates cost about 17% and the keepers about 15%. Halving the switches is fast but loses the overlap, because the cell then stops following the starved current near the top of the window (see Delay cell limited by its switches). In the PMOS gate halves the output sat on the two outer diffusions. With ng=2 the drain is the single middle diffusion, so turning the device puts the smaller junction on the output.

## Attempts

| attempt | change to dcell | ss_hot fmax / fmin / overlap | tt fmax / fmin / overlap | ff_cold fmax / fmin / overlap | runs |
|---|---|---|---|---|---|
| as built | | 644.8 / 93.6 / 23.8 | 1006.3 / 162.5 / 29.1 | 1464.5 / 260.3 / 28.8 | range_tuning_*_base |
| 1 | band gates 1u (both halves), PMOS halves turned, MIM units 6u x 6u | 701.4 / 86.8 / 25.2 | not run | not run | range_tuning_ss_hot_a1 |
| 2 | as 1, and keepers 0.15u and 0.3u at L 0.25u (the same W/L) | 780.1 / 89.6 / 21.4 | 1215.2 / 156.9 / 27.0 | 1774.0 / 258.2 / 26.6 | range_tuning_*_a2 |
| 3 | band gates 1.5u, units 5.4u x 5.4u, switches 5.5u and 11u, keepers and PMOS halves as 2 | 783.5 / 94.2 / 13.7 | 1223.3 / 165.0 / 17.9 | 1793.8 / 274.6 / 17.7 | range_tuning_*_a3 |

Frequencies are in MHz and overlaps in %. These runs held the delay decks' old step limit of 1.2 ns (see Attempt 3 in the cell for the figures at 0.1 ns). Attempt 1 was dropped at 701.4 MHz. The smaller gates take load off band 00, and the larger units keep band 11 slow.

Attempt 2 met the range but not the spacing. The spacing bench at tt read 11.43 ps (band 11 at 300 MHz) against 7.80 ps for the cell as built (range_spacing_tt_a2, range_spacing_tt_base). The spacings alternate by 15 to 20 ps in bands 10 and 11 (406.8, 385.8, 404.1, 388.6 ps and so on). We think that through a 1u gate the unit lags the output by a different amount on a rising and a falling edge, which gives the alternation described in Alternating tap spacing from NMOS-only band switches. We have not confirmed this with a run. Scratch runs of the same measuring deck (its VCTRL points, so not exactly at one period for the other cells) showed that the keepers are not the cause:

| cell (scratch, spacing deck of range_spacing_tt_a2) | worst error (ps) | folder |
|---|---|---|
| attempt 2 | 11.43 | range_scratch/spc_ident |
| attempt 2 with the old keepers | 11.40 | range_scratch/spc_keeplong |
| attempt 2 with 2u PMOS halves | 9.87 | range_scratch/spc_ptg2 |
| 2u gates, 5u units, short keepers, PMOS halves turned | 3.59 | range_scratch/spc_tg2mim5 |
| attempt 3 with 5.5u units | 4.89 | range_scratch/spc_w1 |
| cell as built | 5.82 | range_scratch/spc_orig |

Attempt 3 goes back to 1.5u gates and gets the rest from switches a little smaller than before (2.6 times the starver in W/L instead of 3). Every tuning row is met at the three corners. The spacing bench at tt stopped in its delay table with "Timestep too small" (band 11, 262 ns, trouble with node vdd), so it gave no figure (range_spacing_tt_a3). We read this as a numerical stop of the delay decks at their 1.2 ns step limit rather than a fault in the cell. A scratch rerun of the same deck ran through with either the old keepers or the PMOS halves not turned (range_scratch/dd_keeplong, range_scratch/dd_unswap), and the tuning deck stopped the same way at ss_hot on two scratch cells with 5.5u units (range_scratch/s3_mim5.5_ss_hot, range_scratch/w1_ss_hot) while 5.4u and 5.6u ran through. The corner crossings have shown the same stop on the cell as built (ss_cold_bcs). The same delay deck also ran through at step limits of 1.0 and 0.1 ns (range_scratch/ds_step1e-09, range_scratch/ds_step1e-10). From the 0.1 ns table, the spacing bench's own targets and measuring deck gave a worst error of 5.49 ps at tt (band 11 at 300 MHz, range_scratch/sp3_tt), against 7.80 ps for the cell as built. This is a scratch run outside the bench.

Other cells tried in scratch decks and dropped:

| cell (scratch) | ss_hot fmax / overlap | ff_cold fmin | why dropped | folders |
|---|---|---|---|---|
| 1.5u gates, 5.5u units, short keepers, PMOS halves turned | 745.3 / 17.6 | | under 750 MHz | range_scratch/c1_ss_hot |
| starvers 9.6u and 21.6u, 2u gates, 5u units, short keepers | 798.3 / 18.8 | 305.5 | band 11 over 300 MHz | range_scratch/c2_* |
| as above with 5.3u units | 798.3 / 14.8 | 283.4 | spacing error 26.4 ps in the scratch deck, as the keepers are weaker against the starved current | range_scratch/c2m53_*, range_scratch/spc_c2m53 |
| switches 5u and 10u, 4.5u units, short keepers | 788.6 / 16.7 | 315.0 | band 11 over 300 MHz | range_scratch/v3_* |
| switches 5.5u and 11u, 2u gates, 5u units, short keepers | 753.0 / 14.4 | | too close to 750 MHz | range_scratch/v1_ss_hot |

## Attempt 3 in the cell

These runs held attempt 3 in a copy of dcell.

The delay decks of the line benches now hold a 0.1 ns step limit (see CPU time of the line benches), and every line bench runs through attempt 3. We ran the cell as built again at the new limit, so both columns come from the same benches.

| bench, figure, corner | as built | attempt 3 | runs |
|---|---|---|---|
| tuning, fmax / fmin / overlap, ss_hot | 646.5 / 96.0 / 24.5 | 786.7 / 97.7 / 13.1 | range2_tuning_ss_hot_base, range2_tuning_ss_hot_a3 |
| tuning, fmax / fmin / overlap, tt | 1006.5 / 164.7 / 29.9 | 1223.4 / 169.6 / 17.9 | range2_tuning_tt_base, range2_tuning_tt_a3 |
| tuning, fmax / fmin / overlap, ff_cold | 1464.6 / 268.4 / 28.6 | 1793.8 / 280.2 / 17.7 | range2_tuning_ff_cold_base, range2_tuning_ff_cold_a3 |
| spacing, sys_err_ps, tt | 7.65 (band 11, 300 MHz) | 5.49 (band 11, 300 MHz) | range2_spacing_tt_base, range2_spacing_tt_a3 |
| spacing, sys_err_ps, ss_hot | 5.36 (band 00, 450 MHz) | 9.11 (band 00, 450 MHz) | range2_spacing_ss_hot_base, range2_spacing_ss_hot_a3 |
| spacing, sys_err_ps, ff_cold | 8.54 (band 11, 450 MHz) | 7.02 (band 11, 450 MHz) | range2_spacing_ff_cold_base, range2_spacing_ff_cold_a3 |
| supply, jitter_pp_ps, tt | 8.93 (band 00) | 15.40 (band 01) | range2_supply_tt_base, range2_supply_tt_a3 |
| supply, jitter_pp_ps, ss_hot | 18.05 (band 00) | 19.87 (band 00) | range2_supply_ss_hot_base, range2_supply_ss_hot_a3 |
| supply, jitter_pp_ps, ff_cold | 8.45 (band 01) | 9.44 (band 01) | range2_supply_ff_cold_base, range2_supply_ff_cold_a3 |
| taps, tap_error_ps worst / mean of 20 samples, tt | 16.09 / 10.33 (band 00) | 19.27 / 11.04 (band 01) | range2_taps_tt_base, range2_taps_tt_a3 |
| taps, cell_delay_sigma / pbuf_delay_sigma, tt | 1.51 / 2.38 | 1.73 / 2.30 | range2_taps_tt_base, range2_taps_tt_a3 |
| taps, tap_error_ps worst / mean of 20 samples, ss_hot | 19.61 / 12.08 (band 00) | 19.79 / 13.05 (band 00) | range2_taps_ss_hot_base, range2_taps_ss_hot_a3 |
| taps, cell_delay_sigma / pbuf_delay_sigma, ss_hot | 1.65 / 2.83 | 1.64 / 2.87 | range2_taps_ss_hot_base, range2_taps_ss_hot_a3 |

Frequencies are in MHz, overlaps in % and errors in ps. tap_spacing_systematic (at most 5 ps) is missed by both cells at every corner. In spacing, attempt 3 is better at tt and ff_cold and worse at ss_hot, where band 00 now reaches 450 MHz only 34 mV above vwin's lower trip (0.4939 V against 0.4601 V). Its spacings there are 267.3, 283.0, 275.2, 280.3, 273.6, 278.0, 276.4 and 277.7 ps, so the short first spacing of Skew left at tap 0 sets the error, with a small alternation behind it. At tt the taps bench measures attempt 3 in band 01, and tap_error (at most 15 ps) is missed by 4 samples of 20 against 1 for the cell as built. At ss_hot it is missed by 5 samples against 2. cell_delay_sigma (at most 1.9 ps) is still met at both corners. supply_jitter (at most 20 ps) is met at every corner, but at ss_hot with 0.13 ps to spare, against 1.95 ps for the cell as built. The supply bench picks band 00 at 0.5648 V for attempt 3 and at 0.6239 V for the cell as built, so the line runs more starved and its delay moves more with the ripple (line_pp_ps 11.82 against 9.60). At tt it rises from 8.93 to 15.40 ps with the move to band 01, although the line's own share (line_pp_ps) only goes from 8.88 to 9.70 ps. We have not taken that rise apart.

### Keepers against the starved current

The keepers of attempt 3 (0.15u NMOS and 0.3u PMOS at L 0.25u) were checked at ss_hot 25 mV below vwin's lower trip, 40 mV below the tuning window (VCTRL 0.4351 V, VBN 0.4351 V, VBP 0.5791 V). A DC deck with rbias and single devices (range2_scratch/keepers) compares the current of one on-switch in series with its starver against a keeper with its gate fully on, with the output swept from 0.12 to 1.08 V:

| pull | starved stack at 0.6 V (uA) | short keeper at 0.6 V (uA) | ratio at 0.6 V / least ratio | old keeper, ratio at 0.6 V / least |
|---|---|---|---|---|
| down (NMOS) | 71.1 | 32.4 | 2.2 / 2.0 | 1.9 / 1.7 |
| up (PMOS) | 72.1 | 23.7 | 3.0 / 2.8 | 2.9 / 2.7 |

The short keepers carry a little less current than the old ones (38.4 and 25.2 uA), because their narrow gates raise the threshold, so they are further below the starved current than the cell as built was. The tuning deck with every band held at 0.4351 V (range2_scratch/keeper_line) passed every rising and falling edge, with 7.05, 10.88 and 14.99 ns of line delay in bands 01, 10 and 11 against 7.89, 11.41 and 15.11 ns for the cell as built (range2_scratch/keeper_line_built). Band 00's step comes straight after the supply ramp, without the step at VDD that comes first in the tuning bench, and gave 4.29 ns against 5.79 ns. We did not take that step apart.

## What else moves

| figure | as built | attempt 3 | runs |
|---|---|---|---|
| band 00 at tt (MHz) | 501.0 to 1006.5 | 629.5 to 1223.4 | range2_tuning_tt_base, range2_tuning_tt_a3 |
| line power at 600 MHz, tt (mW) | 1.42 (band 00) | 2.21 (band 01) | range2_tuning_tt_base, range2_tuning_tt_a3 |
| band 00 kdl at mid-window, tt / ss_hot / ff_cold (ns/V) | 4.95 / 8.79 / 3.14 | 3.71 / 6.69 / 2.31 | range2_tuning_*_base, range2_tuning_*_a3 |
| band 00 start delay at ff_cold (ps), precharge level 0.743 V, kit-flop detector | 643.0 | 533.7 | range_startup_ff_cold_base, range_startup_ff_cold_a3 |
| start_margin at ff_cold (ps), kit-flop detector, blind time 619.7 ps | 23.3 | -86.1 | range_startup_ff_cold_base, range_startup_ff_cold_a3 |
| band 00 start delay at ff_cold (ps), detector of scpd's own | not run | 531.0 | range2_startup_ff_cold_a3 |
| start_margin at ff_cold (ps), detector of scpd's own, blind time 388.1 ps | 256 (clean-clone CI run) | 142.9 | range2_startup_ff_cold_a3 |

A line with 750 MHz at the top of the window at ss_hot runs at about 1200 MHz at the top at tt, and with a 2 : 1 window band 00 then starts just above 600 MHz. So 600 MHz at tt moves to band 01 with any cell that meets R8, and the loop at tt would lock in band 01 with more line power and the pump's band 01 fraction. The loop was not run with attempt 3. With the kit-flop detector the band 00 start delay at ff_cold fell 86 ps below the blind time. The detector of scpd's own has a blind time of 388.1 ps there, so start_margin is 142.9 ps against its 100 ps, down from 256 ps for the cell as built.

## Attempt 3 with the stronger pump

We ran the model bench once more with attempt 3 beside the stronger pump legs and the upper precharge tap (note Acquisition and harmonic starts against pump current and precharge level), which are in the cell library now. Bandwidth and harmonic starts stay met, but acquisition is much slower than with the cell as built:

| figure (model bench) | cell as built | attempt 3 | runs |
|---|---|---|---|
| lock_cycles, tt / ss_hot / ff_cold | 23 / 20 / 22 | 30 / 32 / 26 | acq_model_*, m6a3_model_* |
| harmonic_locks | 0 / 0 / 0 | 0 / 0 / 0 | as above |
| bw_ratio | 0.088 / 0.056 / 0.079 | 0.084 / 0.041 / 0.066 | as above |

The worst case at ss_hot is 600 MHz in band 00 (32 cycles against the 32 of lock_time), and at tt it is 300 MHz. Band 00 of attempt 3 starts shorter and has less gain (3.71 against 4.95 ns/V at mid-window at tt), so VCTRL has further to travel from its precharge level at the same pump current. Raising the pump would bring bw_ratio at tt over 0.1, so attempt 3 is not kept. The range margin is left to the drawn line, where one extracted dcell shows what the wiring costs.

## Next

The loop and pdcp benches have not been run with attempt 3, nor taps at ff_cold, nor the corner crossings. With attempt 3 the loop at tt would lock in band 01, and its power, acquisition and static error there would need checking. The worse spacing at ss_hot and the small supply_jitter margin there both come from running band 00 further down its window. We have not tried switching the units at their bottom plate (MIM from the output to a node that an NMOS ties to VSS), which would leave band 00 only the series junction of the open switch.
