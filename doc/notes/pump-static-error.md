# Static phase error of the detector and pump

The loop runs at 600 MHz settle with FB early by 18 to 33 ps. The pdcp bench (tb/pdcp.py)
reproduces this without the line, so it can be taken apart cause by cause.

## Bench

Three copies of PH0's and FB's pbufs (200 fF on PH0, the 11.5 um MIM dummy on FB), scpd, cp, lf
and rbias run in one transient at 600 MHz, each at its own bias point. The lock point is VCTRL
where the loop locks at the corner, in the band the search picks there. The window bottom (band
11, the smallest pump current) and the window top (band 00, the largest) are vwin's trips moved
15 mV inward. VCP and VCTRL start from .ic at those levels. A 0 V source between cp and lf reads
the pump current. FB is stepped by -20, -60, +20, -100 and +60 ps against one period (three
cycles a step, the first dropped), and the static phase error is the lane-side skew
FB - PH0 - T at which the net charge per cycle crosses zero, with the sign of loop.spe_ps. The
worst of the three points is `spe_ps`. Long pulses (+250 and -250 ps) at the end give the source
and sink currents (`mismatch_pct`), and `reset_ps` is the width of the narrower pulse, which is
the reset overlap. Each copy has its own devices, so under mismatch the worst of three
independent samples is kept.

## Split

The error is split into the detector path skew (where the UP and DN widths at scpd's outputs are
equal), the pump term (the source and sink mismatch on the reset overlap) and the rest, which is
charge that grows with neither width.

| figure (tt, nominal devices) | lock | window bottom | window top |
|---|---|---|---|
| VCP during the steps | 0.528 V | 0.510 V | 0.655 V |
| static phase error | -19.5 ps | -24.4 ps | -16.5 ps |
| detector path skew | 0.0 ps | +0.3 ps | +0.2 ps |
| reset overlap | 367 ps | 367 ps | 367 ps |

At ss_hot the only run so far is an earlier version of the bench, whose EN buffer was wired
output to input (EN sat near 0.66 V, which the flops took as high) and whose steps were -40 to
+40 ps. It gave -34.4 ps at the lock point (VCP 0.604 V), -46.3 ps at the window bottom and
-34.0 ps at the window top, with a reset overlap of 510 ps and a path skew of -2.1 to -1.8 ps.
The loop run gives -32.6 ps at ss_hot. ff_cold has not been run, and no mismatch sample has been
run at any corner.

The detector path skew, which includes the MIM dummy on FB against the 200 fF lane load, is under
1 ps at every point. Almost all of the error is charge that the pump delivers with UP and DN of
equal width, about 0.7 fC a cycle at the tt lock point. The long-pulse currents put part of it
on the source and sink mismatch (-3.8% at lock), but that figure changes sign between bias points
and comes from the two cycles after a 250 ps step, while the trim loop is still settling, so the
pump and remainder terms are not trusted separately. The pump's DC mismatch from its own sweep
is 0.1 to 0.5%, which is 0.4 to 2 ps on this overlap.

## What was tried

With the idle buffer's PMOS loads at L 2 um in place of 1 um (a scratch copy of the netlist, lock
point at tt, nominal devices), the idle node still moved between -8 and +13 mV against VCP with
the skew, and the error went from -19.5 to -19.1 ps. The idle offset is therefore not the cause,
and cp was left as it was.
