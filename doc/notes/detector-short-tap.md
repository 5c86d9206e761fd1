# SHORT sampled the buffered tap 9

scpd's SHORT path was sized for the unbuffered tap 9. Its inv_1 pair sharpens the starved cell
edge and stands in for the phase buffer that PH0 goes through, and the dlygate4sd1_1 after it
matches the flag clock delay. The hundel level, however, wired scpd's TAP9 to tap9, the output of
the dummy pbuf on tap 9, so the sample came one phase buffer late and SHORT was set only for
lines well under 8T/9. In the closed loop at ss_hot SHORT stayed clear at release although the
line started at 0.81 T.

## Fix

TAP9 now takes t9, the output of dcell9, as the cell was designed. The pbuf and the 200 fF MIM
dummy on tap 9 stay, so dcell9 still drives the same load as the other cells, plus the inv_1
input of scpd.

## Flags bench

tb/flags.py measures both flags through the real tap paths: taps 0, 7, 8 and 9 come from 470 ps
ramps through 100 ohm, PH0 and PH7 go through their pbufs into 200 fF, FB through its pbuf into
the MIM dummy, and TAP9 is the ramp node t9 with pbuf9 and its dummy on it. With a line delay D,
tap k follows tap 0 by kD/8. At 300, 450 and 600 MHz the bench first checks the five points of
the design review (FB skewed by 0, +-0.7 and +-1.3 T/8, where only +1.3 may set LONG and only
-1.3 may set SHORT), then steps D in 0.01 T steps over 1.09 to 1.17 T for LONG and 0.92 to
0.83 T for SHORT. A threshold is the midpoint between the last clear and the first set reading.
`long_threshold_t` and `short_threshold_t` are the thresholds with the least margin to the clear
and set points, and `flag_errors` counts wrong readings at the check points.

Note that PH7 sampled at REF is also low for lines under 4T/7, so LONG is set there too. The
logic handles that case, and the bench does not reach it.

## Results

Schematic, nominal devices, `signoff sim signoff/hundel.toml flags` with TAP9 on t9.

| corner | LONG at 300 / 450 / 600 MHz | SHORT at 300 / 450 / 600 MHz | wrong readings of 15 | CPU |
|---|---|---|---|---|
| tt | 1.145 / 1.145 / 1.145 T | 0.895 / 0.895 / 0.895 T | 0 | 347 s |
| ss_hot | 1.145 / 1.135 / 1.135 T | 0.895 / 0.895 / 0.895 T | 1 | 337 s |
| ff_cold | not run | not run | not run | |

The thresholds are resolved to 0.005 T. At ss_hot the check at -0.7 T/8 and 600 MHz (line at
0.9125 T) read SHORT set in all three cycles of its step, although the sweep at the same
frequency read SHORT clear at 0.90 and 0.92 T. The check step follows the -1.3 T/8 step, while
the sweep comes down from 0.92 T, so the reading seems to depend on the delay before it. The
cause is not known yet. The flags bench saves only REF, LONG and SHORT, and a run with the
SHORT path's inner nodes has not been made. The old wiring (buffered tap9, `--tap9 tap9`) has not
been run through this bench.

In the closed loop with the latched ENS and TAP9 on t9 (`signoff sim signoff/hundel.toml loop`,
schematic, 600 MHz), SHORT is set just after release and clear in lock at tt, ss_hot and ff_cold,
with starting delays of 918, 1342 and 1037 ps. With the buffered tap9, SHORT stayed clear at
release at ss_hot.
