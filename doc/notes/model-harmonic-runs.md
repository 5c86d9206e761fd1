# Model: which runs the harmonic row counts

The harmonic row counts model runs from release, over the frequencies and release phases, in
the chosen band and in every band whose delay at VDD is under one period, that settle at a
delay other than one period. The model bench runs each of these bands at 300, 375, 450, 525
and 600 MHz with eight release phases.

## The release state

The logic asserts PRE for its whole PRE time (8 CK4 cycles, 32 reference cycles) before
every release: after reset, after ENABLE, after a VLO step to the next band, after a loss of
lock and after a restart. That is over eight time constants of the precharge path at every
corner, so VCTRL is at the precharge level at each release, and the logic bench checks it
there within 20 mV. The model runs of the row therefore start from the precharge level after
the same 32 reference cycles of PRE.

The bench used to count runs started with VCTRL at VDD as well. No release can give that
state, so those runs are now reported apart (`vdd_start_runs`, `vdd_start_unlocked`,
`vdd_start_vhi`) and are not in `harmonic_locks`. Every one that does not lock is band 00,
where the line at VDD is shorter than the detector's blind time and the loop stays at
minimum delay with VHI set (tt: 40 of 144, ss_hot: 16 of 104, model bench, schematic blocks).

## What a run counts as

| end of the run (last 32 cycles) | outcome | in `harmonic_locks` |
|---|---|---|
| one period, settled | lock | no |
| VLO set in every cycle | the search steps to the next band and precharges again | no (`harmonic_vlo_steps`) |
| anything else, flagged or not | harmonic | yes |

A run that ends short of one period with VHI, LONG or SHORT set still counts, because the
logic would raise FAIL there rather than move on. The tap code is not modelled in these
runs, so a harmonic that the tap code would catch still counts.

## Band 11 at 300 MHz, ss_hot

At ss_hot the eight releases in band 11 at 300 MHz settle at two periods with no flag set
(`signoff sim signoff/hundel.toml model --corner ss_hot`, model fitted from the schematic
blocks). Band 11's delay at VDD is 2.98 ns, under the 3.33 ns period, so the band is one the
row names, but its delay at the precharge level (0.663 V) is 4.59 ns, 1.38 periods. The
start control then pairs the first FB edge with the reference edge two periods after its
launch and the loop settles at 2T. The search never releases band 11 at 300 MHz, because band
00 holds 300 MHz at ss_hot and is tried first, and a forced band 11 would show a harmonic tap
code and end in FAIL. The row counts the runs all the same.

The precharge level was one VCTRL level for every band, set just above the window so that
band 00 starts beyond the blind time. For a band whose top-of-window frequency is below the
reference and whose delay at VDD is under one period, that level starts the line over one
period. Three model runs on the ss_hot parameter set show the way out:

| precharge level | runs | outcome |
|---|---|---|
| 1.14 V (VDD), band 11 at 300 MHz, eight phases | 8 | start at 2.98 to 3.02 ns, all lock at one period |
| 0.85 V in every band, the whole bench (`tb/model.py --params`) | 104 | harmonic_locks = 8, now band 00 held at minimum delay inside the blind time; lock_cycles = 128 |
| VDD in bands 01 to 11, 0.663 V in band 00, all runs from release | 104 | all lock at one period |

So no single level serves, but a level for band 00 and VDD for the slower bands does. A
precharge to VDD in bands 01 to 11, whose delay at VDD is above the blind time at every corner
(band 01 by 250, 430 and 200 ps at tt, ss_hot and ff_cold in the fitted line tables), with the
present level kept for band 00, removes these runs.

## Per-band precharge in lf

lf now picks its precharge level from the band bits, and the model bench measures the level
and time constant of each band from the cell (`pre_level_v_bB`, `pre_tau_ns_bB`). Two versions
were run at every corner (`signoff sim signoff/hundel.toml model --corner C`, schematic blocks):

| version, run folder | harmonic_locks (tt / ss_hot / ff_cold) | lock_cycles |
|---|---|---|
| as before, run precharge_model_ss_hot_base (ss_hot only) | 8 of 104 at ss_hot | 25 at ss_hot |
| VDD in bands 01 to 11, run precharge_model_C_vdd | 0 / 0 / 0 | 44 / 25 / 38 |
| band 11 from a tap about 60 mV higher, run precharge_model_C_tap11 | 0 / 0 / 0 | 26 / 25 / 30 |

The VDD version misses lock_time at tt and ff_cold, because the bands that the search keeps
then start far above the window. The harmonic runs only need band 11 raised: a start over one
period still locks at one period when its first FB edge falls inside the detector's blind
time after the reference edge, and only band 11 at 300 MHz at ss_hot lands later (the note "Precharge level
by band" has the sweep). The third version is the one built.

## With the detector of scpd's own

The detector halves that replaced the kit flops are blind for 680 ps at ss_hot instead of
1137 ps, so a start more than one period plus 680 ps long now keeps its late FB edge and
settles at two periods. With band 11's tap and the new detector together, the model bench at
ss_hot gives 24 harmonic runs of 104: band 01 at 600 MHz, band 10 at 375 MHz and band 11 at
300 MHz, eight phases each (`signoff sim signoff/hundel.toml model --corner ss_hot`, merged
cells, schematic blocks). tt and ff_cold stay at 0.

We swept the level of bands 01 to 11 in the model alone (`tb/model.py --params` on that run's
parameter set, only the `pre_level_v_bB` lines edited, band 00 left at its level):

| corner | level of bands 01 to 11 | harmonic_locks | lock_cycles |
|---|---|---|---|
| ss_hot | 0.663 V (as built for 01 and 10) | 24 | 25 |
| ss_hot | 0.693 V | 8 (band 11 at 300 MHz) | 25 |
| ss_hot | 0.7235 V (band 11's tap) | 8 (band 11 at 300 MHz) | 25 |
| ss_hot | 0.73, 0.74, 0.75, 0.78, 0.81 V | 0 | 25 |
| tt | 0.773 V (band 11's tap) | 0 | 31 (450 MHz, band 01) |
| tt | 0.80 V | 0 | 32 |
| ff_cold | 0.811 V (band 11's tap) | 0 | 30 |
| ff_cold | 0.834 V | 0 | 31 |

A tap that clears ss_hot (about 70 mV over band 00's level) leaves tt at 31 to 32 cycles against
the 32 of lock_time, so it is not built. The model's straight-line reading of the line table
puts band 11's start at ss_hot about 300 ps long, so the true level needed may be lower. The
start control itself could also refuse the late FB edge of the first comparison, which would
leave the levels as they are.

Bands 01 to 11 now share one tap about 80 mV above band 00's level, built together with a
pump about 30 % stronger in those bands so that tt keeps its cycles. The model bench gives 0
harmonic runs at every corner and lock_cycles 23 / 20 / 22 (run acq_model_C, schematic
blocks). The note "Acquisition and harmonic starts against pump current and precharge level
(model)" has the figures.
