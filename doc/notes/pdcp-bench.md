# pdcp bench: the detector and pump at the loop's own points

The pdcp bench (tb/pdcp.py, tb/pdcp.cir, tb/pdcp_op.cir) measures the static phase error of the
detector and pump without the line, at every point where the loop can hold LOCK between 300 and
600 MHz. Each point is a short transient of PH0's and FB's pbufs, scpd, cp, lf and rbias at the
point's band, VCTRL and frequency, and each point is judged on its own row.

## Points

The bench first finds the points at the corner:

1. An operating point reads vwin's four reference levels in the sample's own devices, with ACQ
   high: the keep references on the ladder (reflo, refhi) and the acquire references at the
   comparators' inputs through the tap switches (lotap, hitap). They stand for the trips. The
   keep references match the trips within 0.1 mV at nominal devices, and the low acquire
   reference sits 13.2 / 12.6 / 14.3 mV above the low keep one (tt / ss_hot / ff_cold), as the
   vwin bench's trips do. The keep window runs from the low keep reference
   less 15 mV to the high one plus 15 mV, since a comparator at its offset limit keeps LOCK that
   far out.
2. A sample reads the line delay at nominal devices and the nominal references from the line
   table (tb/pdcp_line.toml, see below), which holds the delay in band 00 and the slower bands
   at the nominal keep window's two edges and its middle. The nominal run measures both afresh.
   Between the steps, and up to 10 mV past the end steps where a sample's own window edge lies,
   the frequency (1 / delay) is taken as linear in VCTRL.
3. At 300, 450 and 600 MHz the bench keeps the band that the search keeps on the nominal acquire
   trips: the fastest band whose one-period VCTRL lies between them, as hundel_ctrl steps on
   VLO with ACQ high. The one-period VCTRL comes from the frequency interpolated linearly in
   VCTRL, as in the spacing bench.
4. In the band kept at each frequency, the keep window's edges are points as well. An edge at
   which the line would run outside 300 to 600 MHz is moved in along the band to 300 or 600 MHz.
5. A die whose low comparator trips up to 15 mV from its reference keeps another band wherever
   a band's one-period VCTRL lies within 15 mV of the nominal acquire trip. The bench repeats
   the band choice with the low trip 15 mV lower and 15 mV higher (and the high trip 15 mV
   higher, since a lower one only makes the search fail), and wherever that gives another band,
   the same frequency in that band is a point as well (lock300_fast, lock450_slow).

Every band comes from the nominal trips and the nominal line, never from a sample's own
references, so a point has the same band in all samples and no statistic mixes bands. The
sample's own keep references still set the VCTRL of its edge points.

| point | band | VCTRL |
|---|---|---|
| lock300, lock450, lock600 | kept at that frequency | one period |
| low450, low600 | kept at 450 or 600 MHz | keep window's low edge, or 300 MHz in that band |
| high300, high450 | kept at 300 or 450 MHz | keep window's high edge, or 600 MHz in that band |
| lock300_fast, lock450_fast, lock600_fast | one faster than the band kept, where a comparator tripping low keeps it | one period |
| lock300_slow, lock450_slow, lock600_slow | one slower than the band kept, where a comparator tripping high steps past it | one period |

low300 and high600 are not listed, because they always fall on lock300 and lock600: the band
kept at 300 MHz holds it above the acquire trip, so its low edge is slower still, and in the
same way the 600 MHz band's high edge is faster than 600 MHz. Points that share band, VCTRL and
frequency are simulated once and printed under each name. Each run prints every point's band
(`band_lock300 = 2` is band 10) and logs the plan as lines such as
`point lock300: band 10, 0.5649 V, 300.0 MHz`.

## Bands of the points

The bench used to pick its bands on the keep references (ACQ low), while hundel_ctrl keeps the
first band whose VCTRL lies inside the acquire window (design review, fourth round, U1). At tt
lock300 therefore ran in band 01 at 0.507 V, 3.6 mV under the acquire trip, where a nominal die
keeps band 10 at 0.565 V, and the same happened at ss_hot (band 00 at 0.462 V against band 01
at 0.560 V) and at ff_cold for lock450 (band 01 at 0.520 V against band 10 at 0.575 V).

With the bands picked on the acquire trips the points fall as follows at nominal devices
(nominal runs of u1_pdcp_nom, schematic). The last column is the point's VCTRL less the nominal
acquire low trip (0.5109, 0.4728 and 0.5299 V at tt, ss_hot and ff_cold).

| corner | point | band | VCTRL | frequency | spe, nominal | to the acquire trip |
|---|---|---|---|---|---|---|
| tt | lock300 | 10 | 0.565 V | 300 MHz | +9.46 ps | +54.0 mV |
| tt | lock300_fast, low450 | 01 | 0.507 V | 300 MHz | +7.39 ps | -3.6 mV |
| tt | lock450 | 01 | 0.576 V | 450 MHz | +10.29 ps | +65.3 mV |
| tt | lock450_fast | 00 | 0.496 V | 450 MHz | +7.01 ps | -14.9 mV |
| tt | lock600 | 00 | 0.543 V | 600 MHz | +8.19 ps | +31.9 mV |
| tt | low600 | 00 | 0.483 V | 407 MHz | +6.51 ps | |
| tt | high300 | 10 | 0.715 V | 491 MHz | +13.53 ps | |
| tt | high450 | 01 | 0.661 V | 600 MHz | +11.74 ps | |
| ss_hot | lock300 | 01 | 0.560 V | 300 MHz | +3.12 ps | +87.3 mV |
| ss_hot | lock300_fast, low450, low600 | 00 | 0.462 V | 300 MHz | -0.29 ps | -10.4 mV |
| ss_hot | lock450 | 00 | 0.537 V | 450 MHz | +1.38 ps | +63.8 mV |
| ss_hot | lock600, high450 | 00 | 0.623 V | 600 MHz | +2.59 ps | +150.5 mV |
| ss_hot | high300 | 01 | 0.670 V | 423 MHz | +4.80 ps | |
| ff_cold | lock300 | 11 | 0.547 V | 300 MHz | +9.82 ps | +17.3 mV |
| ff_cold | lock450 | 10 | 0.575 V | 450 MHz | +13.16 ps | +44.8 mV |
| ff_cold | lock450_fast | 01 | 0.520 V | 450 MHz | +11.52 ps | -10.1 mV |
| ff_cold | lock600 | 01 | 0.567 V | 600 MHz | +14.27 ps | +37.2 mV |
| ff_cold | low450 | 10 | 0.510 V | 300 MHz | +8.48 ps | |
| ff_cold | low600 | 01 | 0.501 V | 389 MHz | +10.03 ps | |
| ff_cold | high300 | 11 | 0.745 V | 593 MHz | +18.13 ps | |
| ff_cold | high450 | 10 | 0.647 V | 600 MHz | +16.22 ps | |

So tt and ff_cold run eight points and ss_hot five. The old slow points are now the lock points
(lock300_slow at tt and ss_hot is lock300, lock450_slow at ff_cold is lock450), and the old lock
points come back as fast points, because a comparator that trips low still keeps them. Band 10
at 300 and 600 MHz at ff_cold is now run as low450 and high450.

With 20 samples a corner (run u1_pdcp_C, schematic) every point row is met. Mean and mean - /
+ 3 sigma in ps:

| point | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock300 | +5.6, -18.7 / +29.8 (10) | -0.3, -28.8 / +28.1 (01) | +6.1, -13.4 / +25.6 (11) |
| lock450 | +7.5, -13.7 / +28.8 (01) | -1.1, -26.9 / +24.7 (00) | +10.2, -7.0 / +27.4 (10) |
| lock600 | +6.1, -13.7 / +25.9 (00) | +0.5, -26.7 / +27.8 (00) | +12.0, -4.1 / +28.1 (01) |
| low450 | +3.6, -19.1 / +26.4 (01) | -3.8, -30.4 / +22.8 (00) | +4.6, -15.2 / +24.4 (10) |
| low600 | +3.7, -16.7 / +24.1 (00) | -3.8, -30.4 / +22.8 (00) | +6.9, -10.5 / +24.3 (01) |
| high300 | +11.2, -9.3 / +31.8 (10) | +2.5, -23.5 / +28.5 (01) | +16.1, +0.1 / +32.0 (11) |
| high450 | +9.7, -10.3 / +29.8 (01) | +0.5, -26.7 / +27.8 (00) | +14.0, -2.4 / +30.3 (10) |
| lock300_fast | +3.6, -19.1 / +26.4 (01) | -3.8, -30.4 / +22.8 (00) | |
| lock450_fast | +4.4, -15.7 / +24.6 (00) | | +8.6, -8.0 / +25.2 (01) |

The row static_phase_error (lock300) now reads -18.7 / +29.8, -28.8 / +28.1 and -13.4 / +25.6 ps
against -19.2 / +26.5, -30.4 / +22.8 and -13.4 / +25.6 ps in the old bands (run u1_pdcp_before,
made from the commit before the change). The worst case moves from ss_hot's low side to tt's high
side, and the widest point is ff_cold's high300 at +32.0 ps as before. The old bench also mixed
bands within one statistic. In u1_pdcp_before 3 of the 20 tt samples had their own keep reference
under 0.4960 V and ran lock450 in band 00, the other 17 in band 01.

Note that tt's lock450_fast lies only 0.1 mV inside the rule. A ladder trimmed by a fraction of
a mV can move it out, or bring another point in. The rows list their corners by hand, so
tests/test_pdcp.py plans the points from the committed line table and fails unless every point
has its row at that corner and every row has its point. After `make pdcp-line-table` that test
shows which rows' corners must change. No lock point lies within 15 mV above its acquire trip, so
no slow point exists at these trips. The closest is ff_cold's lock300 in band 11, 17.3 mV above
it, while band 10 holds 300 MHz at 0.510 V, 20 mV under it.

## Line table

The line's own mismatch moved the lock points by about 1 mV of VCTRL from sample to sample (sigma
0.97 mV for lock300 at tt, run pdcp_mc_tt), and the line is not what this bench judges, so the
samples read the nominal line from a table in place of measuring it each time.

The nominal run at each corner still measures the line, in band 00 at the keep window's edges and
middle, one clock edge a step as in the spacing bench, and then the next slower band until every
frequency has a band on the acquire window of a die whose low comparator trips 15 mV high. That is
the slowest band any point needs. It gives bands 00 to 10 at tt, 00 and 01 at ss_hot and all four
at ff_cold, the same bands as before.

The table also holds the nominal run's four references (keep_low_v, keep_high_v, acquire_low_v
and acquire_high_v), and every sample picks its bands from the acquire pair, so all samples run
the same points in the same bands (section Points). The nominal run writes its line delay and
references into its run folder before it runs the points, and `make pdcp-line-table` collects the
three corners' into tb/pdcp_line.toml, which says that it is generated. The nominal run then
prints two figures against the committed table:

| figure | row | limit | what |
|---|---|---|---|
| `line_table_drift_pct` | pdcp_line_table | 0.2 % | largest change of a step's delay, about 0.5 mV of VCTRL |
| `line_table_trip_drift_mv` | pdcp_line_table_trips | 0.1 mV | largest change of the four references |

A change to the line, the bias or vwin's ladder therefore fails a row until the table is written
anew. A retrimmed ladder mostly shows in the second row, because the table's steps sit at the keep
edges and a shift of a fraction of a mV hardly changes the delays read there. The run fails
outright when the table holds other bands than the run needs, and a sample that needs a band the
table does not hold fails with "no measured band holds".

The row static_phase_error reads `spe_ps`, which is lock300's figure, in the band that the search
keeps. The rule was fixed before any sample was drawn. The 300 MHz points draw the least pump
current (22 to 25 uA of sink current at nominal devices against 33 uA and more at the points above
300 MHz, runs u1_pdcp_nom), because the band weights scale the pump with the line's speed, so a
fixed charge costs the most skew there, and lock300 is the one that a nominal die keeps. Every
other point prints `spe_NAME_ps` and has its own row in signoff/hundel.toml with the same 40 ps
limit. Note that `signoff sim --corner C` judges every row of the bench at C, so a fast point's row
reads as not measured at a corner where that point does not exist.

At 600 MHz the one-period VCTRL agrees with the loop bench within 2 mV at every corner. At 300 MHz it lies 4 to 6 mV below the VCTRL that the
loop bench read at its band decision (note "Transistor loop at 300 MHz"), which was taken 16 CK4
cycles after release. A parabola through the three steps put the points another 1 to 5 mV lower
and was dropped.

## One point

Each point is one transient of its own, and all points of a run share one ngspice process
(section CPU time). The transient starts from the operating point with
VCTRL and VCP at the point's level. The detector starts armed: an .ic holds the storage nodes of
scpd's ARM flop and start latch high with EN high, as they are in lock, and the sampling nodes
of the UP and DN halves high, so that both start clear. The bench fails if ARM ever drops or if
UP or DN is set at the start. FB is then skewed by -50, -20 and -80 ps against PH0, one cycle
each at the point's frequency, and the last two cycles are measured. The tap sources have 470
ps edges (about 280 ps from 20 to 80%, as in the line).

A second operating point holds, at each point, two pumps with VCP held by a source, one with UP
and DN both on and one with DN alone. They give the DC source minus sink current and the sink
current.

For each measured cycle the bench takes the skew FB - PH0 at the buffer outputs, the UP and DN
widths at VDD/2 and the charge into VCP over one period. The charge is a straight line in UP
minus DN width, whose slope is the sink current where DN is the wider pulse and the source
current where UP is (taken as the sink's times the DC ratio). Its value at equal widths is the
charge the pump delivers when UP and DN are equally wide. The static error is the skew where
that line crosses zero, with the sign of loop.spe_ps (negative with FB early). Beside it each
point prints:

| term | figure | how |
|---|---|---|
| detector path skew | `path_NAME_ps` | skew at which UP and DN are equally wide |
| pump mismatch | `pump_NAME_ps` | DC source minus sink current on the reset overlap |
| stray charge | `stray_NAME_ps`, `stray_NAME_fc` | charge at equal widths less the mismatch term |
| FB's MIM dummy against the lane load | `dummy_NAME_ps` | FB's buffer delay less PH0's |
| bias | `band_NAME`, `vctrl_NAME_v`, `frequency_NAME_mhz` | the point itself |

Under mismatch the DC pumps are other devices than the transient's, so the pump and stray terms
of a sample are only indicative. spe_ps uses the DC pumps only when the zero lies on the UP side,
to scale the sink current to the source.

## Time step

Every point runs with a step limit of 8.3 ps, a two-hundredth of the 600 MHz period. The
detector's edges are as fast at 300 as at 600 MHz, so the limit is the same at every frequency.
Nominal runs with the limit halved to 4.2 ps (scratch copy of the bench, runs
pdcp_quarter_nom_C) moved no point by more than 0.2 ps:

| corner | limit | lock300 | lock450 | lock600 | low600 | high300 |
|---|---|---|---|---|---|---|
| tt | 8.3 ps | +7.39 | +10.30 | +8.19 | +6.51 | +11.74 |
| tt | 4.2 ps | +7.29 | +10.15 | +8.10 | +6.35 | +11.62 |
| ss_hot | 8.3 ps | -0.29 | +1.38 | +2.59 | -0.29 | +2.59 |
| ss_hot | 4.2 ps | -0.36 | +1.24 | +2.57 | -0.36 | +2.57 |
| ff_cold | 8.3 ps | +9.82 | +11.52 | +14.28 | +10.04 | +18.12 |
| ff_cold | 4.2 ps | +9.88 | +11.31 | +14.07 | +9.95 | +17.99 |

A limit of 16.7 ps (runs pdcp_v3_nom_C) was 3 to 4 ps high at tt and ff_cold at the
points below 600 MHz (lock300 +11.15 ps at tt), and a hundredth of each point's own period was
worse still at 300 MHz. At ss_hot it agreed within 0.3 ps. The line delay runs keep the 0.1 ns
limit of the spacing bench; 0.05 ns moved the points' VCTRL by under 1 mV.

Starting the measured cycles without the first cycle at -50 ps (runs
pdcp_nowarm2_nom_C) read 2.5 to 6 ps lower at tt, so the first cycle stays.

### Coarser limits move the circuit, not the reading

The bench reads UP, DN, REF and FB from straight lines between saved time points and the charge
by the trapezoid rule over them, and both lose accuracy when the points are sparse. We checked
whether that reading, rather than the simulation itself, is what moves the figures at coarser
limits. A scratch copy of the tt nominal deck (all seven points of run cpucut_c1_pdcp_tt_after3,
schematic) got an integrator in the circuit: vmeter's current copied by an F source into 1 fF,
held at 0 V through the operating point like VCP and VCTRL, and read at the window ends. The
edges were also read by a cubic through the four nearest points. Each deck was run once at each
limit on one core (run e1_scratch), and every figure was read both ways.

At 8.3 ps the integrator left the time points and the bench's own reading unchanged, and the two
readings agree within 0.08 ps in spe. At the coarser limits they still agree within 0.5 ps, while
the figures themselves move by up to 8 ps. The move of spe against 8.3 ps, bench reading /
integrator and cubic edges, in ps:

| limit | lock300 | lock450 | lock600 | low600 | high300 |
|---|---|---|---|---|---|
| 4.2 ps | -0.07 / -0.06 | -0.14 / -0.14 | -0.08 / -0.08 | -0.16 / -0.15 | -0.07 / -0.05 |
| 16.7 ps | +4.10 / +4.15 | +3.08 / +3.01 | +0.45 / +0.41 | +3.32 / +3.28 | +1.12 / +1.14 |
| 33 ps | +2.13 / +1.72 | +0.43 / +0.49 | -3.48 / -3.55 | +6.20 / +6.50 | -6.40 / -6.63 |
| 33 ps, reltol=1e-4 | -0.94 / -1.13 | -0.34 / -0.45 | -0.50 / -0.53 | -0.84 / -0.81 | -0.62 / -0.69 |
| 33 ps, trtol=1 | +2.40 / +2.20 | +2.56 / +2.30 | +0.36 / +0.41 | +2.22 / +2.25 | -1.63 / -1.54 |

The detector's own timing moves with them. The reset overlap (reset_ps) grows by 1.2 ps at 16.7
ps and by 7.4 to 7.9 ps at 33 ps whichever way it is read. So the error lies in the solution, and
no reading of the saved waveforms can take it back. An in-circuit width integrator was not tried
for that reason. ngspice's `meas ... trig ... targ` interpolates between the same points as the
bench and was not tried either. Note that with both measured cycles on the DN side, as at every
nominal point, spe depends only on the skews and the charges, and the widths drop out of it.

At 8.3 ps the steps are 8.3 ps at the edges too, because the truncation error check at the default
trtol never asks for less, so the limit sets the step everywhere. The seven points took:

| limit | time points | iterations | CPU-s |
|---|---|---|---|
| 4.2 ps | 12738 | 34123 | 117.3 |
| 8.3 ps | 6642 | 19020 | 66.9 |
| 16.7 ps | 3626 | 11359 | 41.3 |
| 33 ps | 2434 | 8580 | 32.4 |
| 33 ps, reltol=1e-4 | 4672 | 16447 | 61.7 |
| 33 ps, trtol=1 | 4207 | 14169 | 50.8 |

The CPU seconds include every point's operating point and were taken two runs at a time on
separate cores. The closest of the coarser settings, 33 ps with reltol=1e-4, still reads up to
1 ps low and saves only 8% of the CPU time. The limit therefore stays at 8.3 ps and the bench's reading is unchanged. The
samples and the ss_hot and ff_cold corners were not run this way.

## CPU time

Each sample used to measure the line itself, in the bands that its own plan needed, three steps
a band at about 3.5 to 4 CPU-s a step. That took 21.1, 10.2 and 46 to 62 CPU-s a sample at tt,
ss_hot and ff_cold, and a whole sample took 56.8, 35.4 and 92.8 CPU-s on average (runs
pdcp_mc_tt, pdcp_mc_ss_hot and pdcp_mc2_ff_cold, made with an
earlier vwin). The 60 samples took 3699 CPU-s in all.

The samples now read the line table, and only the nominal run at each corner measures the line.
A sample runs the two operating points and its points. With 20 samples at each corner, two at a
time on two cores with other benches running on the machine (schematic):

| corner | run | sample, mean | points of a sample | nominal run (line) | 20 samples and nominal |
|---|---|---|---|---|---|
| tt | cutpdcp_after_tt | 40.2 s | 37.1 s (5) | 61.5 s (22.7 s, 00 and 01) | 865 s |
| ss_hot | cutpdcp_after_ss_hot | 26.7 s | 24.4 s (3) | 53.2 s (25.6 s, 00 and 01) | 588 s |
| ff_cold | cutpdcp_after_ff_cold | 38.1 s | 34.8 s (5) | 87.6 s (49.6 s, all four) | 849 s |

The three corners come to 2302 CPU-s, of which 2100 for the 60 samples and 202 for the nominal
runs, against 3699 for the samples alone before. The point decks are the same as before, yet they
took 13% more CPU time at tt (37.1 against 32.9 s) and 1% more at ff_cold (34.8 against 34.5 s),
and at ss_hot 24.4 s against 21.3 s for the samples with three points, which we put down to a
busier machine. The nominal runs are new in CI, because the row pdcp_line_table reads them.

The slow points of the keep-window bands (since replaced, section Bands of the points) added one
point at each corner and, at tt, band 10 to the nominal run's line. With them (runs cutpdcp2_C,
schematic, same conditions):

| corner | sample, mean | points of a sample | nominal run (line) | 20 samples and nominal |
|---|---|---|---|---|
| tt | 41.6 s | 38.6 s (6) | 79.7 s (31.2 s, 00 to 10) | 911 s |
| ss_hot | 30.4 s | 28.1 s (4) | 45.4 s (17.4 s, 00 and 01) | 653 s |
| ff_cold | 41.7 s | 38.0 s (6) | 88.3 s (48.9 s, all four) | 921 s |

The three corners now come to 2485 CPU-s.

With the bands from the acquire trips (section Bands of the points) tt and ff_cold run eight
points a sample and ss_hot five, against six and four before. Runs u1_pdcp_before (the commit
before the change) and u1_pdcp_C, 20 samples a corner with three samples at a time while other
benches shared the machine (schematic):

| corner | before, sample mean | after, sample mean | before, 20 samples and nominal | after, 20 samples and nominal |
|---|---|---|---|---|
| tt | 48.3 s (6 points) | 62.4 s (8 points) | 1044 s | 1361 s |
| ss_hot | 34.9 s (4 points) | 42.3 s (5 points) | 750 s | 910 s |
| ff_cold | 47.2 s (6 points) | 66.7 s (8 points) | 1035 s | 1458 s |

The three corners come to 3729 CPU-s against 2829. A point still costs about 8 CPU-s, so the rise
is the points themselves. Two cuts were tried and dropped. Ending each transient just after the
last cycle's charge window (0.8 of a period after the last REF source edge) failed, because the
measured REF edge comes out of pbuf about 0.23 ns after the source edge, and a stop late enough
for that would save only 1 to 5 % (it was later taken with a first edge 0.2 ns earlier, section
Shorter point runs). A dummy PWL source with a corner every 8.3 ps near the edges,
and a 33 ps step limit elsewhere, took 3462 time points at lock300 against 1339, because ngspice
cuts its step after every breakpoint (scratch run u1_scratch_step, tt).

The points are now the bulk of the bench. A point costs 5 to 8 CPU-s, of which about 1.6 s is the
operating point with the detector's initial state, and the rest is about 4.4 ms a time step at the
8.3 ps step limit. Two ways to take fewer steps were tried at tt on scratch copies of the nominal
decks (run cutpdcp_scratch) and dropped: a 16.7 ps limit with trtol=1 read lock300 1.3 ps
low, and a 33 ps limit with reltol=1e-4 read lock300 within 0.1 ps of the 4.2 ps run but lock450,
lock600 and low600 0.9 to 1.1 ps low, and lock300 took only a fifth less CPU time. The KLU solver took the same
time as the default one. All points in one deck would take the union of their time steps for
every point, so it was not tried.

We then measured where a sample's time goes outside the transients. Sample 1 of run
pp_tt_before (tt, schematic) was run again deck by deck, one ngspice at a time on one
core, with `rusage all` at the end of each deck (copies/pp_scratch/s1q). The time
before the analysis is the CPU time less ngspice's analysis time, and the operating point is the
analysis time less the transient's.

| deck | CPU-s | before the analysis | operating point (iterations) | transient (time points) |
|---|---|---|---|---|
| lock300 | 7.12 | 0.82 | 0.64 (351) | 5.66 (1339) |
| lock300_slow | 7.24 | 0.81 | 0.58 (352) | 5.84 (1339) |
| lock450 | 6.39 | 0.84 | 1.03 (578) | 4.52 (941) |
| low600 | 6.15 | 0.84 | 0.61 (348) | 4.70 (1020) |
| lock600 | 5.52 | 0.90 | 0.76 (348) | 3.86 (739) |
| high300 | 5.27 | 0.85 | 0.60 (350) | 3.82 (739) |
| pdcp_op | 2.77 | 1.49 | 1.28 (347) | |
| pdcp_window | 0.37 | 0.29 | 0.08 (273) | |
| sum | 40.8 | 6.8 (17%) | 5.6 (14%) | 28.4 (70%) |

The same sample took 62.8 CPU-s in pp_tt_before, where two samples ran at once and other runs
shared the machine. Of the 0.84 s before a point's analysis, reading the corner header takes
0.15 s and the netlists 0.11 s, and the rest is the expansion of the point's own devices with
their mismatch parameters. Of the cuts tried then, none saved more than 10% and kept the figures:

- One ngspice for all points of a sample would share that expansion only if the points could be
  switched in place. The band sources can be changed with `alter`, but the .ic of VCP and VCTRL
  cannot be changed without `reset`, and `reset` sources the whole deck again (0.8 CPU-s more than
  two transients in one process without it). Two transients of lock300 in one process, and one
  after a `reset`, gave tables identical to the bench's own, so the mismatch draw does not change
  there, but nothing is saved. The level is now set without .ic (section One process for all
  points), so `reset` is no longer needed.
- Every operating point ends in dynamic gmin stepping. At lock300 the Newton iterations from
  zero fail after 100, and gmin stepping converges in 251 more. An itl1 of 12 to 50 left the count
  unchanged, so 100 is the least that ngspice runs. itl1=2000 gave the same table with 1900 more
  iterations, because gmin stepping starts afresh. With `noopiter` both kinds of gmin stepping
  failed and source stepping took 2448 iterations. A .nodeset of every node at the converged
  levels (with and without the .ic nodes and the resistors' thermal nodes) made the operating
  point fail outright. The failed Newton attempts are about 3% of a
  sample, and removing the whole operating point would save 14% at most.
- The tap sources are PWL ramps, whose corners are breakpoints. As B sources of time (the start
  and flags benches use them) the same lock300 deck took 1267 time points and 9.15 s of transient
  against 1339 and 9.49 s (scratch copies of sample 1's deck/me_bsrc, side by side on
  two cores, schematic). The 8.3 ps step limit over the 10.5 ns run asks for 1260 points by itself, so the
  breakpoints cost only about 5% and the sources are unchanged.

### One process for all points

A run now simulates all its points in one ngspice process. tb/pdcp.cir holds a single detector
and pump (instance xpoint), and its control block takes the points in turn. For each point it
sets the band sources, the level source and the two tap sources with `alter`, runs the point's
transient from its own operating point, writes the point's table and frees the plot. The kit's
models are read and the point's devices expanded with their mismatch once a run. Every point
therefore sees the same mismatch draw, which is what the separate decks gave with the same seed
and the same devices.

VCP and VCTRL used to start at the point's level by .ic, which `alter` cannot reach. Two B
sources now pull both nodes to a level source with 1e10 S while time is zero, much as ngspice
applies .ic in the operating point, and carry no current once the transient runs. The
detector's own .ic nodes are the same at every point and stay as they were.

On a scratch copy of sample 1 of run u1_pdcp_C at tt (run u7_scratch, schematic), lock300,
lock450 and lock600 in one process gave the same figures to four decimals as the bench's own
decks. The three took 17.4 and 20.0 CPU-s against 19.7 and 21.4 one deck after another,
measured in turn while other runs loaded the machine.

The bench itself, before (a copy of the commit before the change) and after, ran the same
samples side by side, one process each, while other benches shared the machine (schematic):

| corner | runs | nominal run, before | after | sample mean, before | after | points of a sample, before | after | largest move of a figure |
|---|---|---|---|---|---|---|---|---|
| tt | u7_base_s3, u7_loop_s3 | 107.2 s | 101.4 s | 69.0 s | 62.1 s | 63.4 s | 57.7 s | 0.0006 ps (spe_lock450_ps, sample 2) |
| ss_hot | u7_base_s3_ss, u7_loop_s3_ss | 58.9 s | 59.1 s | 39.7 s | 36.0 s | 37.1 s | 33.5 s | 0.0001 ps (spe_high300_ps, sample 1) |
| ff_cold | u7_base_nom, u7_loop_nom3 | 134.1 s | 122.1 s | | | | | 0.0006 ps (spe_high450_ps) |

The nominal runs also measure the line, which is unchanged and took up to 10 s more or less
between runs of the same decks, so the samples are the better measure. A sample took 10% less
at tt and 9% less at ss_hot, where it has five points. The ff_cold nominal runs did not run side
by side, and no ff_cold samples were run this way.

With 20 samples at each corner, three at a time while other benches loaded the machine (run
u7_pdcp_C against u1_pdcp_C, schematic):

| corner | sample mean, before | after | 20 samples and nominal, before | after | largest move of a point's spe_ps |
|---|---|---|---|---|---|
| tt | 62.4 s | 63.8 s | 1361 s | 1365 s | 0.017 ps (low600, sample 6) |
| ss_hot | 42.3 s | 39.5 s | 910 s | 843 s | 0.012 ps (high300, sample 10) |
| ff_cold | 66.7 s | 53.8 s | 1458 s | 1180 s | 0.079 ps (low600, nominal run) |

The three corners took 3388 CPU-s against 3729 (9%). The two runs were made at different times
under different loads, which we take to be why tt saved nothing there and ff_cold 19%. On a
quiet machine the deck-by-deck breakdown above puts the saving at about 0.85 s for each point
after the first, about 14% of a tt sample. Run u1_pdcp_C was made before vwin's acquire
resistors grew (design review, fourth round, U3), which moves a sample's keep window edges and
so its low and high points by up to 0.8 MHz. Against the nominal runs of the commit before this
change (run u7_base_nom) no point moved by more than 0.0006 ps, and every row of u7_pdcp_C is
within 0.002 ps of u1_pdcp_C. Runs u7_pdcp_C and u7_base_nom both miss pdcp_line_table and
pdcp_line_table_trips at ff_cold, because the line table was written with the old resistors.

Several smaller cuts were tried on the same scratch copy and dropped, because none saved more
than about 2%:

- Newton tolerances: reltol=2e-3, vntol=1e-5 and abstol=1e-11 took 3446, 3451 and 3479
  transient iterations at lock300 against 3495, and moved spe_ps by at most 0.002 ps.
- Operating point: gminfactor=3 took 1193 iterations for the three points against 1278,
  gminfactor=100 took 1434, and itl1=40 changed nothing.
- A first REF edge 0.2 ns earlier (LEAD of 0.3 ns) took 21.4 against 21.6 CPU-s for the three
  points, within the spread of repeated runs. Its figures were not compared here. It is now used
  (section Shorter point runs).
- A corner header without the HV MOS, HBT, diode and bond pad libraries gave the same table, and
  saved about 0.1 s a deck in six load-only runs of each (medians 1.28 and 1.37 s).

### Shorter point runs

Each point's transient used to put its first REF edge 0.5 ns into the run and to run on for a
whole period after the last REF edge. The circuit is at rest until the first FB ramp, and nothing
after the last charge window is read. The first REF edge now comes at 0.3 ns (the first FB ramp
starts 15 ps into the run), and the run stops 0.4 ns after the end of the last charge window as
counted from the source edge, or one period after that edge if that is sooner. The window itself
is counted from REF, which leaves its pbuf 0.23 ns after the source edge at tt and 0.31 to 0.32 ns
at ss_hot. A stop 0.3 ns after the window failed at ss_hot for that reason, and the bench still
fails any run whose last window is not all in it. A 300 MHz point now runs for 9.87 ns against
10.5 ns, and a 600 MHz point for 5.28 ns against 5.5 ns.

The tap sources' corners are breakpoints, so the time steps at the edges hardly change with the
shift. Runs cpucut_c1_pdcp_C_after3 (nominal run and samples 1 to 3 at each corner) against the
same runs in cpucut_c1_pdcp_C_base6 (schematic) gave:

| corner | time points of the points, before | after | largest move of a figure in ps |
|---|---|---|---|
| tt | 27924 | 26593 | 0.0001 |
| ss_hot | 21298 | 20235 | 0.0001 |
| ff_cold | 31402 | 29922 | 0.0001 |

No figure in V or MHz moved by more than 1 uV or 1 Hz, and the line table rows read the same.

Quiet time steps take fewer Newton iterations than those at the edges, so the CPU time falls by
less than the time points. Sample 2 at tt, run deck by deck on one core in the order before,
after, after, before (run cpucut_c1_scratch), took 21969 Newton iterations against 22633 (2.9%
fewer) and 46.8 against 51.1 CPU-s on average. The bench runs themselves took 771 CPU-s against
989 for the three corners (cpucut_c1_pdcp_C_after3 against the same runs in
cpucut_c1_pdcp_C_base6), but they were made at different times while other benches loaded the
machine, and a side by side pair at tt with the earlier 0.3 ns stop (cpucut_c1_pdcp_tt_base6 and
cpucut_c1_pdcp_tt_after6) came out 1% the other way. We therefore count on 3 to 5% less CPU time
for the bench.

Tap sources as B sources of time, on top of the shorter runs, took 6068 time points against 6573
and 17730 transient iterations against 18887 for sample 2 at tt, but moved spe_high300_ps by
0.21 ps and spe_lock450_ps by 0.07 ps (run cpucut_c1_scratch), so the PWL sources stay.

## Mismatch by device group

`make pdcp-breakdown` (outside CI) runs the bench with the kit's mismatch on one group of devices
only. tb/pdcp.py reads PDCP_MISMATCH_GROUP and writes a copy of the leaf netlist in which every
device outside the group carries mm_ok=0, the kit's per-instance switch for its mismatch. The
groups are:

| group | devices |
|---|---|
| detector | scpd and every kit cell (the kit cells that switch are all in scpd) |
| buffers | both pbufs, and FB's MIM dummy |
| mirrors | cp's current mirrors, band legs and replica mirrors |
| switches | cp's steering switches and their local inverters |
| rest | cp's idle follower, trim pair, replica switches and capacitors, lf, rbias, and the line |

The samples read the nominal line from the line table, so in these runs the line's mismatch no
longer moves the points, whatever the group. tb/pdcp_spread.py prints the sigma at each point by group, and their root sum square beside the
sigma with every device's mismatch. The results are in the note "Static phase error: the pump's
steering gap".

## Found under mismatch

In one ff_cold sample (sample 7 of pdcp_mc_ff_cold) FB crossed mid-rail at 2.02 ns,
just after the line's 2 ns supply ramp, and the band 11 delay run stopped with "3 PH0 edges but
4 FB edges". The tuning bench pairs edges from the end of the ramp. The pdcp bench now pairs them
from the first clock edge (tb/pdcp.py, step_delays), and the ff_cold samples were run again in
pdcp_mc2_ff_cold.
