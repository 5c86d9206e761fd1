# Precharge level by band

lf takes the band bits. In band 00, PRE connects VCP to the ladder tap as before (vpre, a few
millivolts above vwin's VHI trip). In bands 01 to 11 it connects VCP to a second tap, 15u
higher on the same ladder (vpreup), which sits 75 to 84 mV higher. The ladder is on for the
whole of PRE, and a nor2, a nand2 per switch and inverters pick the tap from B0, B1 and PRE.

| device | size | purpose |
|---|---|---|
| RU | rppd 20u x 76u | upper part of the old 91u Rtop |
| RT | rppd 20u x 15u | between the two taps |
| MN2, MP2 | NMOS 8u, PMOS 16u, L 0.13u | transmission gate from vpreup to VCP, the same as MN1 and MP1 |
| x2 to x7 | nor2_1, nand2_1 and inv_1 | band 00 decode and the two switch drivers |

The first version of the second tap served band 11 alone and sat 12u up, about 60 mV above
vpre. The sections below are about that version. The tap moved up and took in bands 01 and 10
with the detector of scpd's own and the stronger pump in the slower bands (note "Acquisition
and harmonic starts against pump current and precharge level (model)").

## Why band 11 needs its own level

A line released longer than one period does not always end at 2T. The start control pairs
the first FB edge with the reference edge after it. As we read the model runs, an FB edge that
lands within the detector's blind time after the reference edge one period from launch is
lost, and the loop pulls back to one period. One that lands later is paired with the reference
edge two periods from launch, and the loop settles at 2T. So a band that the harmonic row runs
at frequency f is safe from the precharge level as long as its starting delay is under
T + blind time.

With vpre in every band, this slack (T + blind time, less the starting delay from the line
tables) is at least 379 ps over every band and frequency of the row at tt and ff_cold, and
at ss_hot at least 456 ps in band 01 and 423 ps in band 10. Band 11 at 300 MHz at ss_hot has
-11 ps, and those are the eight runs that settled at 2T. A model sweep on the ss_hot
parameter set confirms the edge: band 11 at 300 MHz settles at 2T from 0.663 V (start
4590 ps) and locks at one period from 0.670 V (4524 ps) and every level above, with
T + blind time at 4514 ps. Band 10 at 300 MHz locks from as low as 0.60 V (4220 ps).

Any raise of the level costs acquisition cycles in the band that the search keeps, because
the line's gain above the window is small. So we raise only band 11, and only by as much as
the slack needs. At the new tap band 11 starts at 4100 ps in the model at ss_hot and 300 MHz
(scratch run on the parameter set of the ss_hot run below), which leaves 414 ps, close to band
10's slack.

## Results

`signoff sim signoff/hundel.toml model --corner C --out precharge_model_C_tap11`,
model fitted from the schematic blocks.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pre_level_v_b0, b1, b2 (V) | 0.710 | 0.663 | 0.744 |
| pre_level_v_b3 (V) | 0.773 | 0.723 | 0.811 |
| pre_tau_ns_b0, b3 | 4.52, 4.44 | 5.79, 5.75 | 3.46, 3.39 |
| harmonic_locks | 0 of 144 | 0 of 104 | 0 of 160 (8 VLO steps) |
| lock_cycles (worst frequency, band) | 26 (450 MHz, 01) | 25 (375 MHz, 00) | 30 (300 MHz, 11) |

Before the change (run precharge_model_ss_hot_base) ss_hot gave 8 harmonic runs and 25
lock cycles. The ff_cold lock count rises from 28 to 30 cycles, because 300 MHz is held in
band 11 there and now starts from the higher tap (1594 ps against about 1750 ps). Band 10 at
375 MHz stays at 24 cycles.

The precharge time constants come from the model bench's filter run, which now runs PRE from
50 mV below VLO in each band. Four time constants come to 14 to 23 ns, well inside the logic's
PRE time of 53 ns at the fastest CK4, and the band 11 tap drives the filter as fast as the lower one.

## Start-up bench

`signoff sim signoff/hundel.toml startup --corner C --out precharge_startup_C`,
schematic, nominal devices.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_delay_b00_ps | 948 | 1508 | 643 |
| start_delay_b01_ps | 1472 | 2413 | 962 |
| start_delay_b10_ps | 2048 | 3382 | 1328 |
| start_delay_b11_ps | 2420 | 3887 | 1576 |
| start_vctrl_b11_v | 0.773 | 0.724 | 0.810 |
| blind_ps | 825 | 1137 | 620 |
| margin_ps (start_margin, at least 100) | 122 | 371 | 24 |

Bands 00 to 10 start where they did before (the start-up bench note has 950, 1506 and 644 ps
for band 00), and band 11 now starts 120 to 390 ps shorter, still 950 ps or more past the
blind time. The row is still set by band 00, which misses it at ff_cold as before.

Note that the transistor line was already less exposed than the model. In the earlier start-up
run band 11 started at 4274 ps at ss_hot, 196 ps under T + blind time at 300 MHz, while the
model put it at 4590 ps. The model interpolates the line table linearly between 0.65 and
0.70 V, and the delay curve is convex there, so the straight line lies above it. With the new
tap band 11 starts at 3887 ps on the transistors, 583 ps under T + blind time.

## Loop and logic benches

The transistor loop at 600 MHz stays in band 00, so it checks that the new decode leaves band
00 as it was. `signoff sim signoff/hundel.toml loop --corner ss_hot --out
precharge_loop_ss_hot` gave locked = 1 with LOCK from the logic, cycles_to_lock 19,
start delay 1495 ps, static phase error +0.94 ps, model_agreement 14.4 % and 5.02 mW, the
same as the CI run of the make-before-break pump (19 cycles, +0.9 ps). At tt
(run precharge_loop_tt) it gave locked = 1, cycles_to_lock 22, start delay 964 ps,
static phase error +2.59 ps, model_agreement 4.8 % and 5.64 mW, against 22 cycles and +2.6 ps
in that CI run. At ff_cold, where the bench forces band 01
(run precharge_loop_ff_cold), it gave locked = 1, cycles_to_lock 29, start delay
979 ps, static phase error +2.38 ps, model_agreement 1.9 % and 7.67 mW, against 28 cycles and
+2.4 ps in the CI run. The extra cycle there is not taken apart. The second switch adds its
drains to VCP, and the fitted C1 rises from 0.932 to 0.945 pF at ff_cold.

The logic bench on the refitted parameter sets (`signoff sim signoff/hundel.toml logic --out
precharge_logic`) passed all 64 cases. It now checks VCTRL at each release against
the level of the band being released, and PRE against four times the longest of the four time
constants, so every case that releases band 11 is held to the new tap.

## Attempts

### VDD in bands 01 to 11

The first version pulled VCP to VDD through a PMOS of 8u/0.13u while PRE was high in bands 01
to 11, and kept vpre for band 00 (run precharge_model_C_vdd). It removed the harmonic runs at every corner, with
precharge time constants of 1.8, 2.4 and 1.3 ns, but the bands that the search keeps then
start far above the window:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| harmonic_locks | 0 of 144 | 0 of 104 | 0 of 160 |
| lock_cycles | 44 (450 MHz, band 01) | 25 (band 00 only) | 38 (600 MHz, band 01) |
| starting delay, band 01 | 1077 ps | 1604 ps | 773 ps |

At ff_cold 300 MHz in band 11 took 37 cycles and 375 MHz in band 10 took 33. lock_time
allows 32, so this version was dropped.

### Intermediate levels in the model

On the parameter sets of the VDD version, with only the precharge levels edited (scratch
runs of the model, eight phases each), the worst cycles to lock were:

| case | vpre | about +50 mV | about +100 mV | VDD |
|---|---|---|---|---|
| tt, band 01, 300 to 450 MHz | 26 | 29 | 32 | 44 |
| ff_cold, band 01, 600 MHz | 26 | 27 | 29 | 38 |
| ff_cold, band 11, 300 MHz | 28 | 30 | 31 | 37 |
| ff_cold, band 10, 375 MHz | 24 | 25 | 26 | 33 |

A level between, shared by bands 01 to 11, therefore costs up to six cycles at tt, where band
01 is the normal band at 300 to 450 MHz. Bands 01 and 10 need no raise at all, which gave the
design above.
