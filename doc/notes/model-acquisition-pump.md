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
level sweep left tt at 31 to 32 cycles. This is not built yet. It changes cp's leg fractions and
lf's tap, and it has to be checked on transistors: the loop bench (ripple, static error and
model agreement with more pump current), the pdcp bench (the same mismatch in per cent, a larger
charge per cycle) and the startup bench (bands 01 to 11 start shorter).
