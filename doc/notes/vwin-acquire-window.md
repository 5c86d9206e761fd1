# The acquire window and its drift margin

The band search accepts a band only with VCTRL inside vwin's acquire window, and a locked loop
keeps its band as long as VCTRL stays inside the keep window around it. The gap between the two
is what a locked loop can drift before it drops LOCK. We want it to hold at least 20 K of die
temperature change at every corner. It must not be much larger, because the band overlap taken
on the acquire window, with both acquire trips 15 mV inside their measured places (a die at the
comparator's offset limit), must stay at 10% or more so that some band always accepts.

## How far VCTRL moves against the trips

At a fixed reference the loop holds the line delay at one period. When the die warms, the line
gets slower at a given VCTRL, so VCTRL has to rise to hold the delay. At the same time both trips
fall, because the replica's threshold falls. The two effects add up on the low side when the die
cools (VCTRL falls towards a rising VLO trip) and on the high side when it warms.

We ran the tuning bench at each corner and 20 K inward from it (schematic, nominal devices, on
the cell before the tap select was added, whose keep trips are the same within 0.2 mV):

```
signoff sim signoff/hundel.toml tuning --corner tt --at temp=27,47 -j 2 --out vwin_tc_tt
signoff sim signoff/hundel.toml tuning --corner ss_hot --at temp=125,105 -j 2 --out vwin_tc_ss_hot
signoff sim signoff/hundel.toml tuning --corner ff_cold --at temp=-40,-20 -j 2 --out vwin_tc_ff_cold
```

tb/window_drift.py takes the two runs of a corner and, for every band, finds VCTRL for a given
delay at both temperatures from the tuning tables and subtracts the trips of the same run. The
delays are the band edges at the ends of the tuning window (the trips moved 15 mV inward) and the
lock points at 300, 450 and 600 MHz that lie inside the window. Where the moved delay falls
outside the second table, the end segment is extended, by 20 mV at most. The figures are how fast
VCTRL closes on a trip, in mV per K.

| corner | low side at the slow ends | high side at band 00's fast end | high side at the other fast ends | lock points of the searched band |
|---|---|---|---|---|
| tt | 0.53 to 0.57 | 0.74 | 0.59 to 0.77 | 0.35 to 0.70 |
| ss_hot | 0.34 to 0.45 | 0.47 | 0.49 to 0.54 | 0.28 to 0.69 |
| ff_cold | 0.65 to 0.68 | 0.88 | 0.89 to 0.98 | 0.38 to 0.60 |

The drift grows with VCTRL, so it is largest at the fast ends. The lock points of the band that
the search picks lie 37 mV or more from either trip, against at most 14 mV of drift in 20 K, so
the band edges set the margin.

## Which edges need the margin

Any band can lock just above its acquire low trip: the search steps to band b only after band
b-1 settled below its own acquire window, and band b then takes the reference wherever it lies.
So the low side needs 20 K of the slow ends' drift in every band.

The high side is different. Band b (b of 1 or more) is only tried when the faster band b-1 could
not reach the reference, so the reference is slower than band b-1's slow end. Read from the
tuning tables of the final runs (run vwin_a2_tuning_*), that puts every lock point of
bands 01 to 11 at least 62 mV below the acquire high trip (band 01 at ss_hot), where the
drift over 20 K is at most 14 mV. Only band 00 can lock at the top of its acquire window. So the
high side needs 20 K of band 00's fast-end drift.

| corner | low side, 20 K | high side, 20 K |
|---|---|---|
| tt | 11.4 mV | 14.9 mV |
| ss_hot | 9.0 mV | 9.3 mV |
| ff_cold | 13.7 mV | 17.5 mV |

The ladder sets each margin as a fixed share of the window (202 / 195 / 214 mV at tt / ss_hot /
ff_cold), so ff_cold decides both: 6.4% of the window on the low side and 8.1% on the high side.
The comparator's offset needs no allowance here, because both trips of a side share it.

## Attempts

| attempt | low resistor | high resistor | margins, low / high (tt, ss_hot, ff_cold) | acquire overlap (tt / ss_hot / ff_cold) | runs |
|---|---|---|---|---|---|
| 1 | 2.5u | 3.6u | 14.3 / 19.9, 13.6 / 19.1, 15.4 / 21.4 mV | 14.3 / 8.7 / 14.7% | vwin_a1_tuning_* |
| 2 | 2.3u | 3.0u | 13.2 / 16.8, 12.6 / 16.1, 14.3 / 18.1 mV | 15.9 / 10.4 / 16.1% | vwin_a2_tuning_* |

The first attempt sized the high side for every band's fast end (19.6 mV at ff_cold), and we had
left out the heads of the two new short resistors, which add about 0.27u of length each. Its
margins came out about 1.4 mV larger than planned, and the overlap of bands 00 and 01 at ss_hot
fell to 8.7%. The second attempt sizes the high side for band 00 alone, as argued above, and
counts the heads. Every margin then holds its 20 K with 0.6 mV to spare at ff_cold, and the
acquire overlap is met at every corner, with ss_hot only 0.4% above the limit. The band 00 to 01
pair sets it, and a wider overlap there would have to come from the line's band steps.

In lock the logic alternates ACQ, which moves every trip a little towards the other tap of its
side (see the vwin note, section Results). The margin that counts is from the static acquire
trip, which accepted the band, to the keep trip under alternation. From the finer scratch run
(run vwin_fine_check) that is 13.9 / 17.8 mV at ff_cold, so the spare there falls to
0.2 mV on the low side and 0.3 mV on the high side, and 12.0 / 15.3 mV at ss_hot.

## Margin rows and the larger acquire resistors

The vwin bench holds each margin with a row (drift_margin_lo and drift_margin_hi, at least 0 mV
at tt, ss_hot and ff_cold). The figure is the gap from the static acquire trip to the keep trip
under ACQ alternation, less 20 K at the closing rate and three sigma of the ladder step. The
benches share no results, so the bench measures the rate itself. It runs the line in band 00 at
both acquire trips, at the corner's temperature and 20 K towards 27 C, where each point is read
again 20 mV further in the direction VCTRL moves, and it reads the keep taps from an operating
point at both temperatures. Band 00 alone is read, because it closed fastest on the low side at
every corner when all four bands were run (runs u3_vwin_rate_tt and u3_vwin_rate_old, 0.5u
ladder): 0.50 against 0.38 to 0.41 mV/K at tt, 0.36 against 0.27 to 0.31 at ss_hot and 0.58
against 0.47 to 0.51 at ff_cold. The alternating run now steps each ACQ state by 1 mV in place
of 2 mV, at the same CPU time, because the gap is read from it.

The sigma comes from the kit's rppd mismatch coefficients (local variation of sheet resistance,
width and length), which the bench reads from the kit's model file, with the ladder's sizes from
the netlist. A step counts its own resistor with the share of the ladder that it does not hold,
and every other resistor with its own share. With the 0.5u resistors that gave 2.0% of the low
step and 1.7% of the high one (0.28 and 0.31 mV at ff_cold). Rloa and Rhia are now 1u wide and
4.82u and 6.2u long, for 0.85% and 0.75%. Their lengths were trimmed on the tap voltages, so every
trip stays within 0.16 mV of the old ladder's (vwin bench, runs u3_vwin_before and u3_vwin,
schematic):

| trip (V) | tt, before / after | ss_hot, before / after | ff_cold, before / after |
|---|---|---|---|
| vlo_trip_v | 0.49765 / 0.49766 | 0.46021 / 0.46014 | 0.51558 / 0.51566 |
| vlo_acq_v | 0.51090 / 0.51090 | 0.47279 / 0.47284 | 0.52988 / 0.52982 |
| vhi_acq_v | 0.68301 / 0.68301 | 0.63937 / 0.63938 | 0.71231 / 0.71231 |
| vhi_trip_v | 0.69985 / 0.69985 | 0.65543 / 0.65556 | 0.73042 / 0.73027 |

The margins on the new ladder (run u3_vwin, schematic) are these:

| side, corner | gap | rate | 20 K | 3 sigma | margin |
|---|---|---|---|---|---|
| low, tt | 13.12 mV | 0.497 mV/K | 9.94 mV | 0.34 mV | 2.84 mV |
| low, ss_hot | 11.85 mV | 0.354 mV/K | 7.09 mV | 0.33 mV | 4.44 mV |
| low, ff_cold | 13.58 mV | 0.606 mV/K | 12.12 mV | 0.37 mV | 1.10 mV |
| high, tt | 16.42 mV | 1.074 mV/K | 21.49 mV | 0.38 mV | -5.45 mV |
| high, ss_hot | 15.59 mV | 0.689 mV/K | 13.78 mV | 0.37 mV | 1.44 mV |
| high, ff_cold | 17.48 mV | 1.433 mV/K | 28.66 mV | 0.41 mV | -11.59 mV |

The low side holds its 20 K at every corner. The high side is missed at tt and ff_cold, because
the rates in the sections above under-read band 00's fast end (the note on high-side drift at
band 00's fast end). Those two cases lie at 962 and 1412 MHz, above the IP's range. The keep
VHI tap has since been raised by 12.5 to 13.6 mV, which meets the high side at every corner (same
note, section The keep VHI tap raised). The bench's
line points carry a few ps of time-step error, and the last step of a run read 3 to 4 ps apart
from the same step followed by others, which moved the low rate at ff_cold by 0.03 mV/K
(0.5 mV in 20 K). The bench took 59.0 / 56.1 / 59.9 CPU-s before (run u3_vwin_before) and
81.4 / 72.4 / 75.6 CPU-s with the drift rows (run u3_vwin_final, the same figures as u3_vwin), on
a machine shared with other runs.

## Results

Tuning bench at the three corners on the committed cell (schematic, nominal devices, runs
vwin_final_tuning_tt, vwin_final_tuning_ss_hot and
vwin_final_tuning_ff_cold, the same figures as the second attempt's runs):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| acquire_overlap (acq_overlap_pct), at least 10% | 15.9% | 10.4% | 16.1% |
| acq_fmin_mhz | 176.3 MHz | 102.6 MHz | 287.5 MHz |
| acq_fmax_mhz | 962.1 MHz | 612.1 MHz | 1412.5 MHz |
| range_low (fmin_mhz), at most 300 MHz | 164.6 MHz | 96.1 MHz | 268.4 MHz |
| range_high (fmax_mhz), at least 600 MHz | 1006.8 MHz | 646.4 MHz | 1467.3 MHz |
| band_overlap (overlap_pct), at least 10% | 29.9% | 24.1% | 28.9% |

On a die at the offset limit the acquire window still reaches 600 MHz at ss_hot, with 12 MHz to
spare, and 300 MHz at ff_cold, with 12.5 MHz to spare. The loop has not been run with the acquire
window, because the logic does not drive ACQ yet.
