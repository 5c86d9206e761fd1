# Lock range on the acquire window

The band search accepts a band only while VCTRL lies inside vwin's acquire window (ACQ high),
which sits 12.6 to 18.1 mV inside the keep window on each side. The tuning bench used to read
range_low and range_high on the keep window, so both rows claimed a range that the search never
accepts. At ss_hot range_high read 646.4 MHz where band 00 is accepted only up to 612.1 MHz, and
at ff_cold range_low read 268.4 MHz against 287.5 MHz (design review, fourth round, U2). The
drawn line's line_delay row took its VCTRL at the keep window's top in the same way.

## What the benches read now

The tuning bench prints fmin_mhz and fmax_mhz from the acquire window, with both acquire trips
moved 15 mV inward for the comparator's offset, as acq_overlap_pct already was. The keep
window's range is printed beside them as fmin_keep_mhz and fmax_keep_mhz. band_overlap
(overlap_pct) and the band gains stay on the keep window, and every band also prints its
accepted range (band0_acq_fmin_mhz and so on). The power figure is taken in the fastest band
that accepts 600 MHz. The bench stops if the acquire window does not lie inside the keep window.

The delay bench of the drawn line (tb/dline_delay.cir) holds VCTRL at vwin's upper acquire tap
less 15 mV. That level lands within 0.01 mV of the tuning bench's acquire top at every corner
(0.6680 / 0.6244 / 0.6973 V at tt / ss_hot / ff_cold).

## Results

Tuning bench at the three corners, schematic, nominal devices (run u2_tuning):

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| fmin_mhz (band 11, acquire window bottom) | 176.3 | 102.6 | 287.5 | range_low, at most 300 |
| fmax_mhz (band 00, acquire window top) | 962.1 | 612.1 | 1412.5 | range_high, at least 600 |
| fmin_keep_mhz | 164.6 | 96.1 | 268.4 | |
| fmax_keep_mhz | 1006.8 | 646.4 | 1467.3 | |
| overlap_pct (%) | 29.9 | 24.1 | 28.9 | band_overlap, at least 10 |
| acq_overlap_pct (%) | 15.9 | 10.4 | 16.1 | acquire_overlap, at least 10 |
| cpu_s | 105.4 | 94.3 | 92.3 | |

Frequencies are in MHz. Every row is still met on the schematic, but with less room. range_high
has 12.1 MHz (2%) to spare at ss_hot and range_low 12.5 MHz (4%) at ff_cold. The decks are the
same as before. At tt and ss_hot the run before the change (u2_tuning_before) printed the same
figures under the old names (acq_fmin_mhz and acq_fmax_mhz for the acquire range). Its ff_cold
run started after the script had changed and printed the new names. That run's cpu_s was 83.4 /
77.1 / 80.5 s. A second run of the changed script (u2_tuning_again) gave the same figures in
89.7 / 79.8 / 92.0 s, so the higher figures of u2_tuning come from other runs sharing the
machine.

Delay bench on the extracted line, T0 to T8 in band 00 (runs u2_delay and u2_delay_keep, the
extraction of `make layout` as committed):

| VCTRL at | tt | ss_hot | ff_cold |
|---|---|---|---|
| acquire top less 15 mV (the row now) | 1.205 ns | 1.959 ns | 0.793 ns |
| keep top less 15 mV (the row before) | 1.156 ns | 1.868 ns | 0.766 ns |

line_delay (at most 1.5 ns) is missed at ss_hot by 0.46 ns, against 0.37 ns before. The delay
at the new target is 3.6 to 4.9% longer at every corner, close to the ratio of the two tops in
the schematic's tuning figures (3.9 to 5.6%). On the line's own schematic, without wire loads,
the same bench gives 1.647 ns at ss_hot at the acquire top (run u2_delay_sch), so the extracted
line runs at 0.84 of it, as at the keep top (1.579 against 1.868 ns in design review, fourth
round, U5).

## What band 00 needs on the drawn line

At ss_hot the drawn line gives 510.5 MHz (1 / 1.959 ns) at the acquire top, 0.83 of the
tuning bench's schematic figure of 612.1 MHz there. At the keep top the same pair of benches
gives 0.83 too (535.3 against 646.4 MHz), and the dcell layout note found 0.84 from the tuning
bench alone. For the drawn line to be accepted at 600 MHz the schematic cell therefore needs
about 720 MHz at the acquire top at ss_hot, 18% more than today. With the present cell's ratio
of the two tops (646.4 / 612.1) that is about 760 MHz at the keep top, the figure the range
margin attempts were judged on. The range margin's third attempt reached 786.7 MHz there, but
it has not been run on the acquire window.

The ratio is taken from the extraction as written, in which every finger is a device of its own.
If the finger description changes (design review, fourth round, U5), the ratio and this target
change with it.

## Other users of the keep range

tb/model.py still takes fmin_mhz and fmax_mhz of its parameter files from the measured keep trips
(lock_range between vlo_trip_v and vhi_trip_v, with no offset). The model's own lock runs
already use the acquire trips. The out_of_range row runs its searches at 0.95 of that fmin and
1.05 of that fmax, which lie outside the acquire range too, so every search there must still
fail and the row keeps its meaning. No search is run between the acquire and keep ranges, where
the search must also fail. In the committed model parameter files the keep range is 149.4 to
1035.8 / 85.8 to 665.7 / 240.0 to 1514.2 MHz and the range between the acquire trips 162.5 to
1001.0 / 93.1 to 642.3 / 264.5 to 1474.6 MHz (tt / ss_hot / ff_cold, both at the measured
trips with no offset). So at ff_cold the row's extra point at 250 MHz is left out as inside the
range, though the search cannot accept it. tb/logic.py reads the same fmin_mhz and fmax_mhz for
its below_range, above_range and outside cases, and for the 2% guard of its harmonic case, which
can therefore choose a reference between the two ranges (3.5 to 10% apart at their ends in those
files) that the search cannot accept. Neither file was changed here.
