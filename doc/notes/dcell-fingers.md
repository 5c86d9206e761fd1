# Drawn fingers in the extracted line

The drawn line is simulated with the fingers of each drawn device merged into one device with
ng, and the widths, areas and perimeters of the fingers summed. Magic lists every finger as a
device of its own (872 MOS in dline, which merge to exactly the schematic's 364), and the kit's
MOS model gives each of those fingers the gate fringe of a whole device. `make layout` writes
build/extracted/dline_merged.spice from Magic's netlist with layout/merge_fingers.py, and the
`extracted` key of signoff/dline.toml points at it. The line then runs at 0.97 to 1.02 of its
schematic's speed instead of 0.85 to 0.89, and each delay run takes under half the CPU time.
All figures here are from extracted netlists unless they say schematic.

## The device bench

layout/fingers.tcl draws four of dcell's devices with the same helpers as dcell
(layout/draw.tcl) into a small test cell, each wired as in the cell with every source column on
one metal1 bar and every drain column on one metal2 bar. `make fingers` extracts it through
signoff with layout/fingers.toml, which is kept out of signoff/ because the cell is not part of
the IP, and runs tb/fingers.cir. That deck holds the cell in five descriptions and reads the DC
drain current and the drain and gate capacitance of every device at 10 MHz, with the device on
and its drain at half supply:

| form | what it is |
|---|---|
| sch | the schematic devices (layout/fingers.spice), ng fingers, pre_layout=1, areas from the model |
| sep | Magic's netlist, one device a finger with its own as, ad, ps and pd, pre_layout=0, no wiring |
| mrg | sep merged by layout/merge_fingers.py into one device with ng |
| one | mrg with ng=1, the way a plain parallel merge would write it |
| mag | the cell as signoff extracts it, sep with Magic's wiring |

Results at ss_hot (run u5_fingers, corner ss_hot):

| device | drain current sep = mrg (uA) | drain cap sch / sep / mrg / one (fF) | sep - mrg (fF) | fringe term (fF) |
|---|---|---|---|---|
| switch NMOS, 4 x 1.5/0.13 | 1400.5 | 4.41 / 4.48 / 3.53 / 4.47 | 0.94 | 0.90 |
| band gate NMOS, 2 x 1.0/0.13 | 447.9 | 1.59 / 1.50 / 1.29 / 1.50 | 0.21 | 0.20 |
| switch PMOS, 4 x 3.0/0.13 | 1350.5 | 7.76 / 6.72 / 5.82 / 6.73 | 0.91 | 0.90 |
| starving PMOS, 6 x 3.0/0.5 | 593.1 | 20.01 / 18.41 / 16.90 / 17.92 | 1.51 | 1.50 |

The gate capacitance differs by twice as much (8.08 against 6.29 fF for the switch NMOS), and
tt and ff_cold show the same pattern in the same run. The one form has the capacitance of sep
but not its current (1577.4 uA for the switch NMOS), because the model then takes the whole
width as one finger.

## Where the difference comes from

The diffusion is described the same way in every form. Magic splits each shared diffusion evenly
between the two fingers beside it and gives every finger a nonzero as and ad. Summed, the
switch NMOS has as = 1.59 pm2, ad = 1.14 pm2, ps = 11.12 um and pd = 7.52 um, which are exactly
the areas that the kit's subcircuit computes for w=6u ng=4 from its end and inner diffusion
lengths (z1 = 0.34 um, z2 = 0.38 um), the same lengths that the kit's generator draws. So the
schematic's ng devices do not under-count the junctions. The PSP model computes its junction
for one finger from as/ng, ps/ng and the finger width, and multiplies by ng, so the sum over
separate fingers and the merged device give the same junction charge. No finger in dline has
as or ad of zero, so the model never falls back to its own areas.

The whole difference is the gate's outer fringe capacitance. The kit's parameter file sets it
per micron of finger width as cfrw = 2e-16/ng for the NMOS and 1e-16/ng for the PMOS, and PSP
multiplies it by the number of fingers. A device with ng fingers therefore carries that fringe
once for its whole width divided by ng, while ng separate fingers carry it ng times. The last
column of the table is (1 - 1/ng) times cfrw times the width, which matches sep - mrg within
0.04 fF. Magic draws no fringe between a gate and its own diffusion, so the extraction cannot
replace it.

## Decision

We sign off on the merged form. It is how the kit describes a drawn multi-finger device. The
kit's MOS subcircuit takes given areas as they are and leaves the adjustment for ng to the
extractor, and the kit's own
standard-cell netlist writes sg13g2_inv_2 as one device with w=1.48u, ng=2, as=0.5032p,
ad=0.2812p, ps=4.32u and pd=2.24u, which is what layout/merge_fingers.py makes of the two fingers
of the same cell in our line. The separate form gives every finger the fringe that the model was
fitted to for a whole device. We have not measured the fringe on silicon, so the separate form
stays as a pessimistic reading, and its figures are given below.

The merge joins fingers with the same model, gate, bulk, length, finger width and parameters,
whose drain and source are the same two nets in either order. It keeps the orientation of the
first finger and swaps as with ad and ps with pd for a finger drawn the other way round. Any
line it cannot read stops it with an error. The merged netlist matches the schematic and keeps
all of Magic's wiring capacitance, so signoff's lvs and pex checks pass on it (run
u5_dline_signoff2). The starving devices are ng=1 in the schematic and 4 and 6 fingers in the
drawing, so the merged netlist gives them ng=4 and ng=6. LVS compares only the total width.

## The line on the merged extraction

Delay bench (band 00, VCTRL at the top of the control window as the deck stood at this commit)
and tuning bench with the whole drawn line in place of the line netlist, in a scratch copy of
the project:

| figure | tt | ss_hot | ff_cold | runs |
|---|---|---|---|---|
| line_delay (ns), schematic line without wire loads | 1.002 | 1.579 | 0.684 | u5_delay_schematic |
| line_delay (ns), merged extraction | 1.012 | 1.629 | 0.674 | u5_delay_merged, u5_dline_signoff2 |
| line_delay (ns), separate fingers | 1.156 | 1.868 | 0.766 | u5_delay_before |
| line_delay (ns), merged with pre_layout=1 | 1.298 | 2.076 | not run | u5_delay_prebound |
| fmax_mhz, schematic line with its wire loads | 1006.8 | 646.4 | 1467.3 | u5_tuning_schematic |
| fmax_mhz, merged extraction | 1003.6 | 620.4 | 1505.8 | u5_tuning_merged |
| fmax_mhz, separate fingers | 884.8 | 541.3 | 1307.9 | u5_tuning_separate |
| fmin_mhz, merged / separate | 152.6 / 144.6 | 88.0 / 83.6 | 254.1 / 240.3 | u5_tuning_merged, u5_tuning_separate |
| overlap_pct, merged / separate | 33.7 / 38.2 | 29.4 / 34.4 | 34.8 / 40.0 | u5_tuning_merged, u5_tuning_separate |

The drawn line runs at 0.99 / 0.97 / 1.02 of its schematic's speed on the delay bench (tt /
ss_hot / ff_cold) and 1.00 / 0.96 / 1.03 on the tuning bench, against 0.87 / 0.84 / 0.89 with
separate fingers. The tuning runs above read fmax_mhz at the keep window's top, where band 00
at ss_hot reaches 620.4 MHz, and range_low, band_overlap and acquire_overlap stay met at every
corner (u5_tuning_merged, scratch).

The lock range is now read on the acquire window at the comparator's offset limit, and the delay
bench holds VCTRL at the upper acquire tap less 15 mV. There the merged line gives 1.055 / 1.708
/ 0.697 ns (run main_delay, extracted), which is 585.6 MHz for band 00 at ss_hot, so the drawn
line would miss range_high by about 2.4% and misses line_delay (1.5 ns). The line's schematic
without wire loads takes 1.647 ns at the same point (run u2_delay_sch), so the drawn line runs
at 0.96 of its schematic there, and the cell's own speed sets both rows.

The ratio near 1 does not mean the wiring is free. Extracted devices carry pre_layout=0, which
drops the models' own estimate of gate overlap and fringe outside the device, and Magic's
wiring takes its place. The merged line with pre_layout=1, the estimate counted on top of
Magic's wiring, is the pessimistic bound at 2.076 ns at ss_hot.

## CPU time

The merged line has 364 devices in place of 872. Run at the same time on the same machine, the
delay bench took 15.2 / 14.6 / 14.4 CPU-s (tt / ss_hot / ff_cold, u5_cpu_merged) against 33.9 /
32.4 / 27.8 CPU-s with separate fingers (u5_cpu_separate), and the tuning bench with the whole
drawn line 83.8 / 80.8 / 96.0 against 175.7 / 160.4 / 181.4 CPU-s (u5_tuning_merged,
u5_tuning_separate), about what the schematic line takes (84.9 / 80.5 / 97.1 CPU-s,
u5_tuning_schematic). Earlier runs of the delay bench on separate fingers took 33 to 39 CPU-s
(u5_delay_before), depending on what else was running.

## Not done

The loop, spacing, taps and supply benches were not run on the merged line, and no mismatch
samples were. The fringe itself was not measured, so the choice rests on the kit's own
description of a multi-finger device. The tap-label fault was run once by hand in a scratch
clone with the patch applied (`signoff run signoff/dline.toml` there fails lvs:dline), and
through signoff's own fault run (u5_dline_faults).
