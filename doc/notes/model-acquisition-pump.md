# Acquisition and harmonic starts against pump current and precharge level (model)

The loop's worst acquisition is 26 / 25 / 30 cycles in the model (tt / ss_hot / ff_cold) against
the 24-cycle target of the design review's R1, and with the detector of scpd's own the ss_hot
model gives 24 harmonic runs (see the note on the harmonic runs). The two pull against each
other: a higher precharge level in bands 01 to 11 removes the harmonic starts, but the loop
then starts further above its lock point and needs more cycles. We looked at both together in
the model before changing any cell.

Each case is `tb/model.py --params` on the parameter set that the model bench fitted to the
schematic blocks of the merged cells at each corner (`signoff sim signoff/hundel.toml model
--corner C`, the sets now in tests/cases). Only the pump currents (every `pump_source_ua_bB`
and `pump_sink_ua_bB` point scaled by a factor per band) and the precharge levels of bands 01 to
11 (`pre_level_v_bB`) were edited. These are model what-ifs, not cell figures.

## Pump current alone

| pump factor, bands 00 / 01 / 10 / 11 | lock_cycles tt / ss_hot / ff_cold | bw_ratio worst | beta_max worst |
|---|---|---|---|
| 1, 1, 1, 1 (as built) | 26 / 25 / 30 | 0.076 | 0.210 |
| 1, 1.3, 1.3, 1.3 | 19 / 25 / 22 | 0.079 | 0.237 |
| 1, 1.6, 1.6, 1.6 | 18 / 25 / 17 | 0.098 | 0.291 |
| 1.3 in every band | 20 / 17 / 22 | 0.097 | 0.273 |
| 1.15, 1.3, 1.3, 1.3 | 21 / 21 / 22 | 0.087 | 0.241 |
| 1.2, 1.4, 1.4, 1.4 | 21 / 19 / 20 | 0.091 | 0.255 |

The ss_hot worst case (375 MHz) is in band 00, so it only moves with band 00's current. The
slower bands gain most, which agrees with beta falling there (item beta_spread): their pump
fractions of 1/2, 1/3 and 1/4 undershoot the line's gain per band.

## With the harmonic levels

Pump factors 1.15 / 1.3 / 1.3 / 1.3, and bands 01 to 11 precharged to one level above band 00's
(0.710 / 0.663 / 0.744 V at tt / ss_hot / ff_cold):

| corner | level of bands 01 to 11 | harmonic_locks | lock_cycles | bw_ratio |
|---|---|---|---|---|
| tt | 0.785 V | 0 of 144 | 22 | 0.087 |
| tt | 0.80 V | 0 of 144 | 23 | 0.087 |
| ss_hot | 0.735 V | 0 of 104 | 21 | 0.056 |
| ss_hot | 0.75 V | 0 of 104 | 21 | 0.056 |
| ff_cold | 0.822 V | 0 of 160 | 22 | 0.079 |
| ff_cold | 0.834 V | 0 of 160 | 23 | 0.079 |

So a pump about 15 % stronger in band 00 and 30 % stronger in bands 01 to 11, with bands 01 to 11
precharged from a ladder tap about 75 to 90 mV above band 00's, meets harmonic_lock and the
24-cycle target at every corner in the model, with loop_bandwidth under 0.09. On its own the
level sweep left tt at 31 to 32 cycles. The change touches cp's leg fractions and lf's tap, so
the loop, pdcp and start-up benches were run on the transistors as well (below).

## As built

The built version follows the what-if with whole fingers. Legs B and C of cp grew by one
finger each (weights 6, 4, 3 and 1), so bands 00 to 11 get 14, 8, 5 and 4 units against 12, 6,
4 and 3 before. Each band switch keeps 0.5 um of width per unit. In lf the band 11 tap became
the tap of bands 01 to 11 (vpreup), 15u above vpre on the ladder in place of 12u, and a nor2
now decodes band 00 in place of the nand2 that decoded band 11.

The model bench's pump run (run acq_model_tt, schematic) gives the sink current
against the old cell's fitted current over the window (0.5 to 0.7 V at tt) as 1.16, 1.31, 1.23
and 1.31 in bands 00 to 11. Band 10 sits a little under the what-if's 1.3, because leg B alone
moved from 3 to 4 units there. Above 0.7 V band 00's source runs out of headroom, so its gain
there falls to about 1.06.

`signoff sim signoff/hundel.toml model --corner C --out acq_model_C`, model fitted
from the schematic blocks:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pre_level_v_b0 (V) | 0.710 | 0.663 | 0.744 |
| pre_level_v_b1 to b3 (V) | 0.789 | 0.738 | 0.828 |
| harmonic_locks | 0 of 144 | 0 of 104 | 0 of 160 (8 VLO steps) |
| lock_cycles (worst frequency, band) | 23 (450 MHz, 01) | 20 (375 MHz, 00) | 22 (300 MHz, 11) |
| bw_ratio | 0.088 | 0.056 | 0.079 |
| beta_min to beta_max | 0.071 to 0.245 | 0.079 to 0.166 | 0.065 to 0.238 |

These agree with the what-if within a cycle. The tt worst case is one cycle over it, which fits
the tap landing 4 mV above the what-if's 0.785 V. The parameter sets in tests/cases are the
ones of these runs.

## Transistor benches on the built version

Start-up bench (`signoff sim signoff/hundel.toml startup --corner C --out
acq_startup_C`, schematic, nominal devices):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_delay_b00_ps | 948 | 1510 | 644 |
| start_delay_b01_ps | 1316 | 2089 | 887 |
| start_delay_b10_ps | 1834 | 2983 | 1209 |
| start_delay_b11_ps | 2383 | 3820 | 1559 |
| start_vctrl_b01_v | 0.788 | 0.739 | 0.825 |
| blind_ps | 525 | 710 | 388 |
| margin_ps (start_margin, at least 100) | 424 | 800 | 256 |

Bands 01 and 10 now start 75 to 400 ps shorter than from vpre, and the margin is still set by
band 00.

Loop bench (`signoff sim signoff/hundel.toml loop --corner C --out acq_loop_C`,
schematic, nominal devices). The figures in parentheses are those of the band 11 tap version
in the note "Precharge level by band".

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 (band 01, forced) |
| cycles_to_lock | 19 (22) | 11 (19) | 23 (29) |
| static phase error (ps) | +1.15 (+2.59) | -2.27 (+0.94) | +4.31 (+2.38) |
| ripple jitter, peak to peak (ps) | 0.09 | 0.27 | 0.09 |
| model_agreement (%) | 4.2 (4.8) | 11.5 (14.4) | 1.5 (1.9) |
| power (mW) | 5.63 | 5.01 | 7.68 |
| locked VCTRL (V) | 0.541 | 0.614 | 0.564 |

Every row of the loop bench is met at the three corners, and the transistor loop with the
logic acting now locks within the 24-cycle acquisition target at 600 MHz. The static phase
error at ff_cold rose by 2 ps. The locked VCTRL moved by 1 mV or less, so the lock points that
the pdcp bench keeps by hand still hold.

pdcp bench with nominal devices (`signoff sim signoff/hundel.toml pdcp --corner C --samples 0
--out acq_pdcp_C`, schematic), static phase error at the three bias points and the
pump mismatch at the top, against the detector note's run before this change:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| spe_bottom_ps (band 11) | +3.2 (+0.3) | -10.4 (-15.4) | +5.0 (+2.2) |
| spe_lock_ps | +8.7 (+9.2) | +2.3 (+2.1) | +11.5 (+11.0) |
| spe_top_ps (band 00) | +10.3 (+10.5) | +3.0 (+2.5) | +4.8 (+4.8) |
| mismatch_top_pct | -0.80 (-0.37) | -0.48 (-0.23) | -1.37 (-0.54) |

The larger band 11 current takes 5 ps off the ss_hot bottom, where the idle follower's offset
sets the error. At the top of the window band 00's source is nearer its headroom limit with 14
units, which doubles the pump's mismatch there in per cent, but the error stays where it was.
The 20 mismatch samples of the row static_phase_error were not run on this version.

## The pump fault of the model bench

The planted fault (leg B's switch on band bit B1 in place of its enable) still applies to the
new cell, and now gives 10, 4, 5 and 8 units in bands 00 to 11 against 14, 8, 5 and 4. The
model bench on a copy with the fault in place (run acq_fault_model_tt, tt) gives
lock_cycles 49 against the 32 of lock_time, so the row still catches it.
