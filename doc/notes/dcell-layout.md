# dcell layout

dcell is drawn by layout/dline.tcl, a Magic script run headless with the kit's magicrc, with
the drawing helpers that it shares with the finger test cell in layout/draw.tcl. `make layout`
writes build/layout/dcell.gds and build/layout/dline.gds, the whole line built from the cell,
with the Magic views beside them, and the line's extraction with its fingers merged (note Drawn
fingers in the extracted line). Every device comes from the kit's own Magic generators
(sg13_lv_nmos, sg13_lv_pmos and cap_cmim of the IHP tech files), and the script places them and
draws the wells, taps and wiring for this block alone. The cell is 28.0 um wide and 19.4 um tall
(543.2 um2), and the cell and the line pass DRC and LVS. With each device's fingers merged into
one device with ng, band 00 of the whole drawn line reaches 620.4 MHz at ss_hot, against 646.4
MHz in the schematic, and meets range_high (run u5_tuning_merged, scratch). The figures in
Tuning figures and What sets the top of band 00 were taken with every finger as a device of its
own, which reads about 13% slower.

## Floorplan

The cell is two mirrored halves on either side of a shared VSS rail. Half a (INP to OUTN) is
above and half b (INN to OUTP) below, so the two halves have the same devices, wiring and
neighbours. In each half the NMOS row sits next to the VSS rail and the PMOS row under the
half's own VDD rail, and the output track runs on metal3 between the two rows. All NMOS devices
stand on one row bottom and all PMOS devices on another, so every gate bar faces the output
track.

From left to right a half holds the input column, the switch pair, the starving devices, the
pads of the two bias gates, the keeper crossing, the keepers, the three band gates and one band
select inverter. At the right end six metal2 columns join the B0, B1, VBN, VBP, b0n and b1n
lines of the two halves.

| devices | drawn as | where and why |
|---|---|---|
| MNa, MPa (and b) | 4 fingers of 1.5 um and of 3 um | next to the input column, drain columns above each other, so both output straps run straight across the output track |
| MSNa, MSPa | 4 fingers of 2 um, 6 fingers of 3 um | beside the switches with the first five columns shared, so sna and spa are metal1 bars just beyond the rows; the starving sources reach the rails on metal2 across those bars |
| MKNa, MKPa | one finger each | gates from the other half's output on a metal2 column; the VDD column runs between the OUTP and OUTN columns |
| MBn0..2, MBPn0..2 | 2 fingers of 1 um, NMOS below PMOS | only the output column crosses on metal2, the unit side meets on metal1 bars beyond the rows and climbs to its MIM on metal4, away from the output strap |
| MI0, MI1 | one finger each | MI0 in half a, MI1 in half b; b0n and b1n cross to the other half at the right end |
| Cn0..2, Cp0..2 | 5 x 5 um cap_cmim units | over the devices, three a half at 6.3 um pitch on one metal5 VSS plate; every unit has the same metal4 run, TopVia1 landing and TopMetal1 tab |

The tracks of a half, as distance from the VSS rail (mirrored in half b):

| height (um) | layer | net |
|---|---|---|
| 0 | metal1 | VSS rail over a ptap strip |
| 1.5 | metal3 | VBN |
| 2.15 | metal3 | B1 |
| 2.8 | metal3 | B0 |
| 3.9 | metal3 | the half's output, and its input on the left |
| 5.0, 5.65 | metal3 | b0n, b1n (band gates only) |
| 6.3 | metal3 | VBP |
| 7.88 | metal4 to TopMetal1 | unit node runs and MIM landings |
| 8.9 | metal1 | VDD rail over an ntap strip |

The bias lines are the outermost tracks, and the output track has 0.8 um free on either side.
The rails, VBN, VBP, B0 and B1 run straight through at the same heights, so cells abut in one
row at a 28.0 um pitch. The metal5 plate ties to the VSS rail through via stacks where no metal2
column crosses the rail.

Each half's input enters on the left at the height of its own output track. The next cell in the
line is therefore this cell flipped about its VSS rail, and OUTN of one cell meets INN of the
next straight across the boundary (OUTP and INP likewise). A line drawn from this cell
alternates plain and flipped cells, so every tap net has the same length and, mirrored, the same
neighbours.

## Checks

signoff/dline.toml is the configuration of kind analog for dcell and dline (kit ihp-sg13g2, the
three corners of the locked table, layouts from build/layout). For dcell the kit's KLayout deck
finds no violation, and LVS matches 34 devices and 10 ports. Density and antenna rules were not
run. `signoff extract` on the same configuration writes the netlist below, with capacitance only.

## Extracted capacitance

Wiring is the sum of every extracted wire capacitance on the net, to the rails and to other
nets, in the netlist that signoff extracted for lay_tuning_ss_hot.

| net | wiring (fF) | largest parts (fF) |
|---|---|---|
| OUTN, OUTP | 14.4, 14.9 | VSS 2.3 to 2.5, own switch source (spa, spb) 2.0, B0 1.7, VDD 1.7, sna or snb 1.0, the three unit nodes 2.0 together, b0n and b1n 1.2, the other output 0.5 |
| INP, INN | 2.3 each | VSS 0.7, the same half's output 0.55, VDD 0.45 |
| cn0..cn2, cp0..cp2 | 5.8 to 6.0 | VSS 2.0 to 2.7, the next unit node 0.9, VDD 0.5 to 0.8, the output 0.6 to 0.8 |
| VBN | 16.7 | B1 7.5, VSS 5.3, VBP 1.1 |
| VBP | 15.9 | VDD 5.7, VSS 3.6, b1n 1.6, VBN 1.1 |
| B0 | 17.0 | B1 7.7, VSS 2.4, OUTN and OUTP 1.7 each |
| B1 | 21.7 | B0 7.7, VBN 7.5, VSS 2.6 |
| spa, spb | 5.5 | VDD 2.3, own output 2.0 |
| sna, snb | 3.6 | VSS 1.8, own output 1.0 |
| b0n, b1n | 8.8, 10.7 | each other 2.9 |

A tap net carries 16.7 fF of wiring in all, 14.4 to 14.9 fF on the output of one cell and 2.3 fF
at the input of the next. About 5 fF of the output's share is coupling inside the devices' own
metal1 strips and contacts (to spa or spb, sna or snb and the unit nodes). A unit node has about
6 fF of wiring beside its MIM of about 40 fF. The through lines carry 16 to 22 fF a cell,
against the 4 fF a cell that the line netlist puts on each as wire load. Most of it is coupling
between neighbouring static tracks, and it matters for the VBN and VBP poles rather than for the
line delay.

## Tuning figures

These runs, and those of the next two sections, simulated every drawn finger as a device of its
own. The tuning bench ran with the extracted dcell in every cell of the line and ckin, rbias, pbuf
and vwin from the schematic, at the 0.1 ns step limit of the delay decks. The cap_cpara wire
loads between cells stay in the line netlist until the drawn line replaces it, so these figures
are one drawn cell with the schematic's wire loads between cells. The control window comes from
vwin's trips and is the same for the schematic and the drawn cell.

| figure | ss_hot schematic | ss_hot drawn | tt schematic | tt drawn | ff_cold schematic | ff_cold drawn |
|---|---|---|---|---|---|---|
| fmax_mhz (band 00 at the window top) | 646.5 | 543.6 | 1006.5 | 889.8 | 1464.6 | 1331.5 |
| fmin_mhz (band 11 at the window bottom) | 96.0 | 83.7 | 164.7 | 144.9 | 268.4 | 240.5 |
| overlap_pct | 24.5 | 34.4 | 29.9 | 39.2 | 28.6 | 40.2 |
| band 00 (MHz) | 320.5 to 646.5 | 257.6 to 543.6 | 501.0 to 1006.5 | 417.7 to 889.8 | 766.2 to 1464.6 | 643.9 to 1331.5 |
| line_power_mw at 600 MHz | 1.10 | (600 MHz not reached) | 1.42 | 1.68 | 2.72 | 3.01 |
| runs | lay_tuning_ss_hot_sch | lay_tuning_ss_hot | lay_tuning_tt_sch | lay_tuning_tt | lay_tuning_ff_cold_sch | lay_tuning_ff_cold |

The drawn line runs at 0.84 of the schematic's speed at the top of band 00 at ss_hot, 0.88 at tt
and 0.91 at ff_cold. At ss_hot no band reaches 600 MHz, so range_high (at least 600 MHz) is
missed by 56 MHz. range_low and band_overlap are met. The overlap grows because the same wiring
is added to every band. At tt 600 MHz stays in band 00, and at ff_cold it lies in band 01 for
both. The bench prints vth_v from the first starving device it finds in dcell, which in the
extracted netlist is one 2 um finger (0.2906 V at ss_hot against 0.2618 V for the 8 um device),
but no figure depends on it.

## The line

The same script builds dline from twelve dcells in one row at the 28.0 um pitch, the lead-in
cell, dcell0 to dcell9 and the end cell, with every other cell flipped about its VSS rail. A kit
sg13g2_inv_2, read from the kit's GDS, loads each OUTN tap and both outputs of the lead-in and
end cells, fourteen in all as in the line netlist. Each stands just beyond the VDD rail on its
tap's side and is reached on metal2 just past the cell boundary, between the joining columns of
one cell and the input column of the next. Its VDD rail is joined to the cell's, and its VSS
rail is tied to the metal5 plate. Because the cells alternate, every tap T0 to T9 has the same
length and, mirrored, the same neighbours, and so has every OUTN tap with its inverter. The taps
are labelled on their metal3 track 0.6 um before the boundary. The line is 337.9 um long with
the inverters and 27.5 um tall.

With a configuration of kind analog for dcell and dline, and the line netlist with its cap_cpara
wire loads removed as dline's schematic, DRC finds no violation and LVS matches 436 devices and
18 ports. As a scratch run we also put the extracted line in place of the line netlist in a copy
of the project, so that the tuning bench saw the whole drawn line with no cap_cpara loads:

| figure | ss_hot | tt |
|---|---|---|
| fmax_mhz / fmin_mhz / overlap_pct, whole drawn line | 540.9 / 83.5 / 34.3 | 884.5 / 144.6 / 38.1 |
| the same, drawn dcell with cap_cpara loads | 543.6 / 83.7 / 34.4 | 889.8 / 144.9 / 39.2 |
| runs | lay_scratch_line_ss_hot, lay_tuning_ss_hot | lay_scratch_line_tt, lay_tuning_tt |
| whole drawn line, fingers merged with ng | 620.4 / 88.0 / 29.4 | 1003.6 / 152.6 / 33.7 |
| runs | u5_tuning_merged | u5_tuning_merged |

The cells abut, so the wiring between cells is only the continuation of the cells' own tracks,
and the one-cell figure is within 0.6% of the whole line. In the extracted line every tap T0 to
T9 carries 17.22 fF of wiring and every OUTN tap 18.27 to 18.28 fF, the extra 1 fF being the
metal2 to its inverter.

## What sets the top of band 00

Most of the gap below was the description of the fingers rather than the wiring. Separate
fingers carry the kit model's gate fringe once a finger where one device with ng carries it once
(note Drawn fingers in the extracted line), and the merged line reaches 620.4 MHz. The runs of
this section all used separate fingers.

Scratch runs at ss_hot take the extracted netlist apart. With every wire capacitance removed,
the drawn devices alone reach 726.6 MHz (lay_scratch_nowire_ss_hot), 12% over the schematic.
That gain is the models' own layout estimate. Extracted devices carry pre_layout=0, which drops
the extra gate overlap and fringe capacitance that a schematic device gets with pre_layout=1.
The same devices with pre_layout=1 reach only 557.7 MHz (lay_scratch_nowire_pre_ss_hot), because
every drawn finger is then a device of its own with ng=1, and the models divide part of that
estimate by ng. With only the wiring of OUTP, OUTN, INP and INN removed the line reaches 736.0
MHz (lay_scratch_notap_ss_hot). So the tap nets' wiring alone takes the top of band 00 from
about 736 to 543.6 MHz, and the rest of the wiring does not slow band 00.

To meet range_high with this floorplan, the schematic cell needs about 714 MHz (600 MHz / 0.84)
at the top of band 00 at ss_hot, if the ratio holds for the resized cell. The design review's
750 MHz leaves about 5% over that. The ratio rests on Magic's wiring taking the place of the
models' estimate. We have not checked that the extraction covers everything the estimate stands
for (the fringe between a gate and its own contacts, for one), so 0.84 may be optimistic. A
pessimistic bound counts the estimate on top of Magic's wiring: the extracted netlist with
pre_layout=1 on every device, and so with the estimate once for every finger, puts the top of
band 00 at 443.7 MHz (lay_scratch_pre_ss_hot, read from the bench's delay table, as the bench
stopped at the window bottom).

On the layout side, a tap net spans one cell pitch, so a narrower cell shortens the output
track. The pitch is set by the row of devices (the band gates, the keeper crossing and the
joining columns), not by the MIM units. A scratch cell with a 0.2 um output track and 0.95 um
free on either side took 0.4 fF off each output and reached 547.2 MHz (lay_scratch_thin_ss_hot),
so the track's width and spacing are not a lever. We have not tried a narrower pitch or a slot
in the metal5 plate over the output track.

## Line delay row

signoff/dline.toml holds dcell and dline with their own row, line_delay. Its bench runs the
extracted line in band 00 with VCTRL at vwin's upper reference less the 15 mV that the trip can
sit inside on another die, which is the top of the window that the tuning bench uses (0.6847 V
at tt in both, runs cfg_signoff_final and lay_scratch_line_tt). ckin drives the line, rbias makes VBN and VBP, and the taps carry the phase
buffers, all from the schematic. The delay is read at the taps from T0 to T8, so the buffers are
a load but not part of the figure.

| corner | T0 to T8, merged fingers (ns) | T0 to T8, separate fingers (ns) | VCTRL (V) |
|---|---|---|---|
| tt | 1.012 | 1.156 | 0.6849 |
| ss_hot | 1.629 | 1.868 | 0.6404 |
| ff_cold | 0.674 | 0.766 | 0.7154 |

The row is judged on the merged extraction (runs u5_delay_merged and u5_dline_signoff2). The
separate-finger figures are from cfg_signoff_final and u5_delay_before. The limit is 1.5 ns, one
period at 600 MHz less 10% for the comparator offset and mismatch. At ss_hot the line misses it
by 0.13 ns, and the line's schematic without wire loads already takes 1.579 ns there (run
u5_delay_schematic), so the fix lies in the cell's speed, not in the layout or the
configuration.

## A faster drawn cell, not kept

We drew the cell once more with the sizes of the range margin's third attempt (note Range margin
of the fastest band), contacts over a quarter of each finger on the switches and band gates, and
the static tracks moved away from the output track with a slot in the metal5 plate. The tap nets
then carry 12.2 to 12.8 fF of wiring, and band 00 of the extracted cell reaches 662.9 MHz at the
top of the window at ss_hot (tuning bench with the extracted cell, run r3_cov25_tuning_ss_hot),
with every tuning row met at the three corners. The line delay row reads 0.954 /
1.536 / 0.633 ns (tt / ss_hot / ff_cold) on that extracted line (`signoff run signoff/dline.toml`,
run m7_dline_signoff).

The cell change costs the loop too much. On the schematic the loop bench at ss_hot misses
model_agreement (21.1 % against 20 %, run r3v_loop_ss_hot) and takes 33 cycles from release
against 11, and the model's lock_cycles become 30 / 32 / 26 (runs r3_model_*). The extracted
line also alternates its tap spacing by about 30 ps (spacing bench 31.45 / 34.36 ps at tt /
ss_hot, runs r3_lay_spacing_*). Scratch runs put that on the starving devices drawn as several
narrow fingers, where the schematic has one wide device, and not on the change of sizes: the cell
as first drawn gives 32.36 ps at tt (run r3_base_spacing_tt). So neither the cell nor this script
changed. The pump and precharge must follow a faster band 00 before the sizes can go in, and the
starving devices must be drawn so that the fingers match the schematic.

## Layout failures

### First floorplan, 27 fF on each output

The first floorplan kept every cell the same way up, crossed INP and INN inside the cell on two
metal2 columns, and put a 4.8 um routing channel with all seven tracks between the rows. The
band gates' unit columns ran beside the output column on metal2 for about 10 um. OUTN carried
27.3 fF of wiring (3.5 to 4.2 fF to each unit node, 3.6 fF to B1) and INP 5.2 fF. Tuning at tt
gave 688.1 / 137.0 / 55.2 (fmax / fmin / overlap, lay_tuning_tt_v1), 0.68 of the schematic at
the top of band 00. The fix is the floorplan above: the rows 1.2 um apart instead of 5.4 um with
the bias and band tracks over them, flipped neighbours in place of the input crossing, and only
the output column of each band gate on metal2.

### Tuning bench stop on the first floorplan

At ss_hot the bench stopped with "band 0 at 0.4751 V: no settled edge in the step"
(lay_tuning_ss_hot_v1). The line delay there was 5.0 ns, and with ckin and the lead-in cell
ahead of PH0 the FB edge came after the end of band 00's 6 ns step. The bench needs FB within
one band 00 period of the clock edge, so it gives no figure for a line this slow. The present
floorplan runs through.

### Metal2 and metal3 minimum area (M2.d, M3.d)

Via pads of 0.36 um left 0.13 um2 on the middle layers of a stack, under the 0.144 um2 minimum.
The pads are 0.4 um now.

### Metal2 notch (M2.b)

A 0.3 um wire between two 0.4 um pads 0.08 um apart left a notch on the short bias connectors.
Those connectors are 0.4 um wide.

### TopMetal1 spacing (TM1.b)

cap_cmim draws 4.6 um of TopMetal1 on a 5 um unit, so a 5.6 um unit pitch left 1.0 um against
1.64 um. The units are 6.3 um apart.

### LVS, B0 short of an NMOS gate

After the tracks were reordered, the inverter's gate strap started at the B0 track, which now
lay above the NMOS gate pad, so that gate was left open. The strap now starts at the lower of
the two.

### Extraction refused while the merged netlist was missing

With the `extracted` key pointing at the merged netlist, `signoff extract` stopped because that
file did not exist yet, and the file is made from the extraction. The key now reads the
merged_line entry of [vars], and `make layout` runs the extraction with merged_line set empty,
which leaves the key out for that one command.

### Tap-label fault stopped in its build

The fault's build ran `make layout`, which now extracts the line to merge its fingers.
`signoff extract` runs the match too, so the patched layout stopped the build before lvs:dline
could judge it, and signoff counted no catch (run u5_dline_signoff). The build now stops at the
GDS, and the fault is caught by lvs:dline (runs u5_dline_faults and u5_dline_signoff2).

Note that Magic's own DRC count covers every generated device on its own as well. The 0.3 um
devices' contact strips are under the metal1 minimum area there, which the wiring in the cell
covers, so the script prints the count for the top cell only. The kit's KLayout deck through
signoff is the check.

## Not done

The loop, spacing, taps and supply benches were not run with the drawn cell or line, and neither
were mismatch samples. The whole line was simulated only in the scratch tuning runs and the line
delay row above, and the pbuf connections to the taps are not drawn.
