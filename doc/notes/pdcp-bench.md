# pdcp bench: the detector and pump at the loop's own points

The pdcp bench (tb/pdcp.py, tb/pdcp.cir, tb/pdcp_op.cir) measures the static phase error of the
detector and pump without the line, at every point where the loop can hold LOCK between 300 and
600 MHz. Each point is a short transient of PH0's and FB's pbufs, scpd, cp, lf and rbias at the
point's band, VCTRL and frequency, and each point is judged on its own row.

## Points

The bench first finds the points at the corner, in the sample's own devices:

1. An operating point reads vwin's two reference levels, which stand for its trips (they agree
   within 0.1 mV at nominal devices). The keep window runs from the low reference less 15 mV to
   the high reference plus 15 mV, since a comparator at its offset limit keeps LOCK that far out.
2. The line delay is measured in band 00 at the keep window's two edges and its middle, one
   clock edge a step, as in the spacing bench. The next slower band is measured only while some
   frequency has no band yet.
3. At 300, 450 and 600 MHz the bench keeps the band that the search keeps: the fastest band whose
   one-period VCTRL lies between the references. The one-period VCTRL comes from the frequency
   (1 / delay) interpolated linearly in VCTRL, as in the spacing bench.
4. In the band kept at each frequency, the keep window's edges are points as well. An edge at
   which the line would run outside 300 to 600 MHz is moved in along the band to 300 or 600 MHz.

| point | band | VCTRL |
|---|---|---|
| lock300, lock450, lock600 | kept at that frequency | one period |
| low450, low600 | kept at 450 or 600 MHz | keep window's low edge, or 300 MHz in that band |
| high300, high450 | kept at 300 or 450 MHz | keep window's high edge, or 600 MHz in that band |

low300 and high600 are not listed, because they always fall on lock300 and lock600: the band
kept at 300 MHz holds it above the low reference, so its low edge is slower still, and in the
same way band 600's high edge is faster than 600 MHz. Points that share band, VCTRL and frequency
are simulated once and printed under each name.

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

So tt and ff_cold run five points and ss_hot three. At 600 MHz the one-period VCTRL agrees with
the loop bench within 2 mV at every corner. At 300 MHz it lies 4 to 6 mV below the VCTRL that the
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

Under mismatch a sample took 56.8, 35.4 and 92.8 CPU-s on average at tt, ss_hot and ff_cold
(runs /work/runs/pdcp_mc_tt, /work/runs/pdcp_mc_ss_hot and /work/runs/pdcp_mc2_ff_cold, two
samples at a time on two cores with about six other ngspice runs on the machine). The 20 samples
of the three corners took 3699 CPU-s in all, against 1286 CPU-s for the bench of three points at
600 MHz that ran before. The parts of a tt sample:

| part | tt | ss_hot |
|---|---|---|
| line delay (bands measured) | 21.1 s (00, 01) | 10.2 s (00, and 01 in three samples) |
| points (distinct points) | 32.9 s (5) | 23.2 s (3) |
| two operating points | 2.8 s | 2.0 s |

Each step of the line costs about 3.5 to 4 CPU-s, and ff_cold measures four bands, because band
10 misses 300 MHz by a few mV there and band 11 holds it. The line measurement is the same in
every sample to within 1 mV, but signoff's samples share no results, so it is repeated. A point
costs 5 to 8 CPU-s at the 8.3 ps step limit.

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

tb/pdcp_spread.py prints the sigma at each point by group, and their root sum square beside the
sigma with every device's mismatch. The results are in the note "Static phase error: the pump's
steering gap".

## Found under mismatch

In one ff_cold sample (sample 7 of /work/runs/pdcp_mc_ff_cold) FB crossed mid-rail at 2.02 ns,
just after the line's 2 ns supply ramp, and the band 11 delay run stopped with "3 PH0 edges but
4 FB edges". The tuning bench pairs edges from the end of the ramp. The pdcp bench now pairs them
from the first clock edge (tb/pdcp.py, step_delays), and the ff_cold samples were run again in
/work/runs/pdcp_mc2_ff_cold.
