# pdcp bench: the detector and pump at the loop's own points

The pdcp bench (tb/pdcp.py, tb/pdcp.cir, tb/pdcp_op.cir) measures the static phase error of the
detector and pump without the line, at every point where the loop can hold LOCK between 300 and
600 MHz. Each point is a short transient of PH0's and FB's pbufs, scpd, cp, lf and rbias at the
point's band, VCTRL and frequency, and each point is judged on its own row.

## Points

The bench first finds the points at the corner:

1. An operating point reads vwin's two reference levels in the sample's own devices, which stand
   for its trips (they agree within 0.1 mV at nominal devices). The keep window runs from the low
   reference less 15 mV to the high reference plus 15 mV, since a comparator at its offset limit
   keeps LOCK that far out.
2. A sample reads the line delay at nominal devices from the line table (tb/pdcp_line.toml, see
   below), which holds it in band 00 and the slower bands at the nominal keep window's two edges
   and its middle. The nominal run measures it afresh. Between the steps, and up to 10 mV past the end steps where a sample's own window edge
   lies, the frequency (1 / delay) is taken as linear in VCTRL.
3. At 300, 450 and 600 MHz the bench keeps the band that the search keeps: the fastest band whose
   one-period VCTRL lies between the references. The one-period VCTRL comes from the frequency
   (1 / delay) interpolated linearly in VCTRL, as in the spacing bench.
4. In the band kept at each frequency, the keep window's edges are points as well. An edge at
   which the line would run outside 300 to 600 MHz is moved in along the band to 300 or 600 MHz.
5. Where the lock point that the nominal low reference gives lies less than 15 mV above that
   reference, the same frequency in the next slower band is a point as well (lock300_slow, for
   example). A comparator that trips up to its offset budget above its reference has the search
   step past the band that the nominal decision keeps.

| point | band | VCTRL |
|---|---|---|
| lock300, lock450, lock600 | kept at that frequency | one period |
| low450, low600 | kept at 450 or 600 MHz | keep window's low edge, or 300 MHz in that band |
| high300, high450 | kept at 300 or 450 MHz | keep window's high edge, or 600 MHz in that band |
| lock300_slow, lock450_slow, lock600_slow | one slower than the nominal decision at that frequency | one period |

low300 and high600 are not listed, because they always fall on lock300 and lock600: the band
kept at 300 MHz holds it above the low reference, so its low edge is slower still, and in the
same way band 600's high edge is faster than 600 MHz. Points that share band, VCTRL and frequency
are simulated once and printed under each name.

## Line table

The line's own mismatch moved the lock points by about 1 mV of VCTRL from sample to sample (sigma
0.97 mV for lock300 at tt, run /work/runs/pdcp_mc_tt), and the line is not what this bench judges,
so the samples read the nominal line from a table in place of measuring it each time. Their own
vwin references still set the keep window and the band decisions.

The nominal run at each corner still measures the line, in band 00 at the keep window's edges and
middle, one clock edge a step as in the spacing bench, and the next slower band while some
frequency has no band yet. It then measures one band more wherever a lock point lies within 15 mV of
the low reference, for the slow point there. That adds band 10 at tt, where 300 MHz lies 9.6 mV
above the reference in band 01. At ss_hot band 01 was already measured for the same reason, and at
ff_cold all four bands are measured anyway. The table also holds the nominal low reference of each
corner, so that a sample runs the same points as every other sample whatever its own reference
(item 5 above), and the nominal run fails when its own reference lies more than 1 mV from the
table's.

The nominal run writes its line delay into its run folder, and `make pdcp-line-table` collects
the three corners' into tb/pdcp_line.toml, which says that it is generated. The same run prints
`line_table_drift_pct`, the largest change of a step's delay against the table, and the row
pdcp_line_table holds it within 0.2% (about 0.5 mV of VCTRL) at every corner. A change to the line,
the bias or the reference ladder therefore fails that row until the table is written anew. The
run fails as well when the table holds other bands than the run needs. A sample that needs a band
that the table does not hold fails with "no measured band holds".

What the table leaves out is the line's own share in a sample's band decision. At ss_hot the
300 MHz lock point lies in band 00 at 0.4624 V, 0.35 to 4.2 mV above the samples' low references
(run /work/runs/cutpdcp_after_ss_hot), so every sample there keeps band 00. When each sample
measured its own line, 3 of 20 ss_hot samples kept 300 MHz in band 01 (samples 4, 6 and 11 of
/work/runs/pdcp_mc_ss_hot, with the earlier vwin), and there lock300 read 2.6 to 7.5 ps higher
than the band 00 point of the same sample (low450). The slow points of item 5 cover that decision
in every sample, and for the whole offset budget of the comparator rather than the few samples
whose references happen to land above the point.

With the nominal references the rule adds one point at each corner (runs
/work/runs/cutpdcp2_table, schematic):

| corner | lock point near the reference | above the reference | slow point |
|---|---|---|---|
| tt | lock300, band 01, 0.507 V | 9.6 mV | lock300_slow, band 10, 0.565 V |
| ss_hot | lock300, band 00, 0.462 V | 2.2 mV | lock300_slow, band 01, 0.560 V |
| ff_cold | lock450, band 01, 0.520 V | 4.2 mV | lock450_slow, band 10, 0.575 V |

The rows static_phase_error_lock300_slow (tt and ss_hot) and static_phase_error_lock450_slow
(ff_cold) judge them with the 40 ps limit of the other points. Every other lock point lies 31 mV
or more above its reference. With 20 samples (runs /work/runs/cutpdcp2_C, schematic) the slow
points read about 1.5 to 3.5 ps above the lock point beside them, in line with the 2.6 to 7.5 ps
of the three band 01 samples before:

| corner | lock point, mean - / + 3 sigma | slow point, mean - / + 3 sigma | slow point, nominal |
|---|---|---|---|
| tt | lock300 -19.2 / +26.5 ps | lock300_slow -18.6 / +29.7 ps | +9.5 ps |
| ss_hot | lock300 -30.4 / +22.8 ps | lock300_slow -28.7 / +28.0 ps | +3.1 ps |
| ff_cold | lock450 -7.9 / +25.2 ps | lock450_slow -7.1 / +27.4 ps | +13.2 ps |

Note that `signoff sim --corner C` judges every row of the bench at C, so lock450_slow is reported
as not measured at tt and ss_hot, and lock300_slow at ff_cold, where those points do not exist.

The opposite case is not covered. A comparator that trips low keeps the faster band where that
band's one-period VCTRL lies less than 15 mV below the reference. At tt 450 MHz in band 00 lies
1.7 mV below it, between low600 and lock600 in the same band. At ff_cold 300 MHz in band 10 lies
5.7 mV below it at about 0.510 V, and no point runs band 10 there.

The row static_phase_error reads `spe_ps`, which is lock300's figure. The rule was fixed before
any sample was drawn: lock300 has the least pump current of the points in range at every corner
(23, 24 and 25 uA of sink current at ss_hot, tt and ff_cold against 34 uA and more at the other
points), because the band weights scale the pump with the line's speed, so a fixed charge costs
the most skew there. Every other point prints `spe_NAME_ps` and has its own row in
signoff/hundel.toml with the same 40 ps limit.

With nominal devices the points fall as follows (schematic, runs /work/runs/pdcp_v4_nom_C):

| corner | lock300 | lock450 | lock600 | low450 | low600 | high300 | high450 |
|---|---|---|---|---|---|---|---|
| tt | 01, 0.507 V | 01, 0.576 V | 00, 0.543 V | lock300 | 00, 0.483 V, 407 MHz | 01, 0.661 V, 600 MHz | high300 |
| ss_hot | 00, 0.462 V | 00, 0.537 V | 00, 0.623 V | lock300 | lock300 | lock600 | lock600 |
| ff_cold | 11, 0.547 V | 01, 0.520 V | 01, 0.567 V | 01, 0.501 V, 389 MHz | low450 | 11, 0.745 V, 593 MHz | lock600 |

So tt and ff_cold run five points and ss_hot three, and each corner one slow point besides
(section Line table).

At 600 MHz the one-period VCTRL agrees with the loop bench within 2 mV at every corner. At 300 MHz it lies 4 to 6 mV below the VCTRL that the
loop bench read at its band decision (note "Transistor loop at 300 MHz"), which was taken 16 CK4
cycles after release. A parabola through the three steps put the points another 1 to 5 mV lower
and was dropped.

## One point

Each point is one transient of its own. The transient starts from the operating point with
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
/work/runs/pdcp_quarter_nom_C) moved no point by more than 0.2 ps:

| corner | limit | lock300 | lock450 | lock600 | low600 | high300 |
|---|---|---|---|---|---|---|
| tt | 8.3 ps | +7.39 | +10.30 | +8.19 | +6.51 | +11.74 |
| tt | 4.2 ps | +7.29 | +10.15 | +8.10 | +6.35 | +11.62 |
| ss_hot | 8.3 ps | -0.29 | +1.38 | +2.59 | -0.29 | +2.59 |
| ss_hot | 4.2 ps | -0.36 | +1.24 | +2.57 | -0.36 | +2.57 |
| ff_cold | 8.3 ps | +9.82 | +11.52 | +14.28 | +10.04 | +18.12 |
| ff_cold | 4.2 ps | +9.88 | +11.31 | +14.07 | +9.95 | +17.99 |

A limit of 16.7 ps (runs /work/runs/pdcp_v3_nom_C) was 3 to 4 ps high at tt and ff_cold at the
points below 600 MHz (lock300 +11.15 ps at tt), and a hundredth of each point's own period was
worse still at 300 MHz. At ss_hot it agreed within 0.3 ps. The line delay runs keep the 0.1 ns
limit of the spacing bench; 0.05 ns moved the points' VCTRL by under 1 mV.

Starting the measured cycles without the first cycle at -50 ps (runs
/work/runs/pdcp_nowarm2_nom_C) read 2.5 to 6 ps lower at tt, so the first cycle stays.

## CPU time

Each sample used to measure the line itself, in the bands that its own plan needed, three steps
a band at about 3.5 to 4 CPU-s a step. That took 21.1, 10.2 and 46 to 62 CPU-s a sample at tt,
ss_hot and ff_cold, and a whole sample took 56.8, 35.4 and 92.8 CPU-s on average (runs
/work/runs/pdcp_mc_tt, /work/runs/pdcp_mc_ss_hot and /work/runs/pdcp_mc2_ff_cold, made with an
earlier vwin). The 60 samples took 3699 CPU-s in all.

The samples now read the line table, and only the nominal run at each corner measures the line.
A sample runs the two operating points and its points. With 20 samples at each corner, two at a
time on two cores with other benches running on the machine (schematic):

| corner | run | sample, mean | points of a sample | nominal run (line) | 20 samples and nominal |
|---|---|---|---|---|---|
| tt | /work/runs/cutpdcp_after_tt | 40.2 s | 37.1 s (5) | 61.5 s (22.7 s, 00 and 01) | 865 s |
| ss_hot | /work/runs/cutpdcp_after_ss_hot | 26.7 s | 24.4 s (3) | 53.2 s (25.6 s, 00 and 01) | 588 s |
| ff_cold | /work/runs/cutpdcp_after_ff_cold | 38.1 s | 34.8 s (5) | 87.6 s (49.6 s, all four) | 849 s |

The three corners come to 2302 CPU-s, of which 2100 for the 60 samples and 202 for the nominal
runs, against 3699 for the samples alone before. The point decks are the same as before, yet they
took 13% more CPU time at tt (37.1 against 32.9 s) and 1% more at ff_cold (34.8 against 34.5 s),
and at ss_hot 24.4 s against 21.3 s for the samples with three points, which we put down to a
busier machine. The nominal runs are new in CI, because the row pdcp_line_table reads them.

The slow points (section Line table) add one point at each corner and, at tt, band 10 to the
nominal run's line. With them (runs /work/runs/cutpdcp2_C, schematic, same conditions):

| corner | sample, mean | points of a sample | nominal run (line) | 20 samples and nominal |
|---|---|---|---|---|
| tt | 41.6 s | 38.6 s (6) | 79.7 s (31.2 s, 00 to 10) | 911 s |
| ss_hot | 30.4 s | 28.1 s (4) | 45.4 s (17.4 s, 00 and 01) | 653 s |
| ff_cold | 41.7 s | 38.0 s (6) | 88.3 s (48.9 s, all four) | 921 s |

The three corners now come to 2485 CPU-s.

The points are now the bulk of the bench. A point costs 5 to 8 CPU-s, of which about 1.6 s is the
operating point with the detector's initial state, and the rest is about 4.4 ms a time step at the
8.3 ps step limit. Two ways to take fewer steps were tried at tt on scratch copies of the nominal
decks (/work/runs/cutpdcp_scratch) and dropped: a 16.7 ps limit with trtol=1 read lock300 1.3 ps
low, and a 33 ps limit with reltol=1e-4 read lock300 within 0.1 ps of the 4.2 ps run but lock450,
lock600 and low600 0.9 to 1.1 ps low, and lock300 took only a fifth less CPU time. The KLU solver took the same
time as the default one. All points in one deck would take the union of their time steps for
every point, so it was not tried.

We then measured where a sample's time goes outside the transients. Sample 1 of run
/work/runs/pp_tt_before (tt, schematic) was run again deck by deck, one ngspice at a time on one
core, with `rusage all` at the end of each deck (copies in /work/runs/pp_scratch/s1q). The time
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
their mismatch parameters. No cut was found that saves more than 10% and keeps the figures:

- One ngspice for all points of a sample would share that expansion only if the points could be
  switched in place. The band sources can be changed with `alter`, but the .ic of VCP and VCTRL
  cannot be changed without `reset`, and `reset` sources the whole deck again (0.8 CPU-s more than
  two transients in one process without it). Two transients of lock300 in one process, and one
  after a `reset`, gave tables identical to the bench's own, so the mismatch draw does not change
  there, but nothing is saved.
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
  against 1339 and 9.49 s (scratch copies of sample 1's deck in /work/runs/me_bsrc, side by side on
  two cores, schematic). The 8.3 ps step limit over the 10.5 ns run asks for 1260 points by itself, so the
  breakpoints cost only about 5% and the sources are unchanged.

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

In one ff_cold sample (sample 7 of /work/runs/pdcp_mc_ff_cold) FB crossed mid-rail at 2.02 ns,
just after the line's 2 ns supply ramp, and the band 11 delay run stopped with "3 PH0 edges but
4 FB edges". The tuning bench pairs edges from the end of the ramp. The pdcp bench now pairs them
from the first clock edge (tb/pdcp.py, step_delays), and the ff_cold samples were run again in
/work/runs/pdcp_mc2_ff_cold.
