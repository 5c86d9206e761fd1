# SHORT holds its state near the clear point at ss_hot

The flags bench found one wrong reading at ss_hot: with the line at 0.9125 T (FB at -0.7 T/8,
600 MHz) SHORT read set, although the sweep at the same frequency read SHORT clear from 0.92 T
down to 0.90 T. The reading is real circuit behaviour, not a bench error. The SHORT flop
(dfrbp_1 clocked by the buf_1 copy of REF) resolves a late tap 9 edge towards the state it
already holds, so its threshold depends on the direction from which the line delay arrives.
The check step came straight after the -1.3 T/8 step, where SHORT was set, while the sweep
came down from a clear flag.

## Evidence

Both runs are schematic, ss_hot, 600 MHz, nominal devices, through the flags bench's tap paths.
The first is `signoff sim signoff/hundel.toml flags --corner ss_hot` with the bench's earlier
step order and the SHORT path's inner nodes saved. The lead of the flop's D (tap9d, after the
dlygate4sd1_1) over its clock (refd) at each REF edge was:

| line delay | SHORT before | tap9d lead over refd | SHORT after |
|---|---|---|---|
| 0.9125 T (check after -1.3 T/8) | set | 98 ps | set, no dip on the output |
| 0.91 T (sweep from 0.92 T) | clear | 87 to 103 ps | clear |
| 0.90 T (sweep) | clear | 103 to 124 ps | clear |
| 0.89 T (sweep) | clear | 125 to 138 ps | set on the second edge |

A clear flop needs about 125 ps of lead to set, and a set flop stays set with under 100 ps.
The second run (a scratch copy of the bench with 0.005 T steps and three cycles a step,
600 MHz only) swept each flag both ways:

| flag | reached from clear | reached from set | width |
|---|---|---|---|
| SHORT | 0.8975 T | 0.9125 T | 0.015 T (25 ps) |
| LONG | 1.1375 T | 1.1175 T | 0.020 T (33 ps) |

SHORT at 0.9125 T read set when reached from 0.8375 T and clear when reached from 1.0 T. LONG is
centred in its window (1.0875 to 1.1625 T), so both of its edges keep 0.03 T of margin. SHORT's
window is 0.8375 to 0.9125 T. The scratch bench of the detector note put SHORT at 0.87 T, but
since TAP9 takes the unbuffered tap 9 it sits at 0.895 T from clear, and its upper edge, from
set, is on the clear point.

## Bench change

tb/flags.py now reaches every check point from the side that makes it hardest: the set points
(-1.3 and +1.3 T/8) straight from a line at T with both flags clear, and the clear points
(-0.7 and +0.7 T/8) from a set flag, one T/80 step away. Each flag is swept both ways on a
T/80 grid that holds the four points, one cycle a step, and the bench prints a threshold for
each direction. `short_threshold_t` and `long_threshold_t` are those with the least margin to
their window.

## Results

`signoff sim signoff/hundel.toml flags --corner C`, schematic, nominal devices. Thresholds in
units of T, from clear and from set (SHORT sets below and LONG above its threshold), resolved
to T/160.

| corner | SHORT 300 / 450 / 600 MHz | LONG 300 / 450 / 600 MHz | wrong readings of 36 | CPU | other ngspice processes |
|---|---|---|---|---|---|
| tt | 0.894, 0.894 / 0.894, 0.894 / 0.894, 0.906 | 1.144, 1.131 / 1.144, 1.131 / 1.144, 1.131 | 0 | 343 s | about 11 |
| ss_hot | 0.894, 0.906 / 0.894, 0.906 / 0.894, 0.919 | 1.144, 1.131 / 1.144, 1.119 / 1.144, 1.119 | 1 | 287 s | about 10 |
| ff_cold | 0.881, 0.894 / 0.881, 0.894 / 0.881, 0.894 | 1.144, 1.131 / 1.144, 1.131 / 1.144, 1.131 | 0 | 347 s | about 11 |

The wrong reading at ss_hot is SHORT set at 0.9125 T and 600 MHz, reached from 0.90 T with
SHORT set. At tt SHORT clears from set at 0.906 T, only 0.006 T inside the clear point. The
bench runs each frequency as its own transient with tmax at T/50, and each corner took 6 to 7
minutes of wall time (time-out 20 minutes).

## Cell change needed

SHORT must move down by about 0.02 T at 600 MHz, so that both edges of its hysteresis fall
inside the window. That is 35 to 40 ps more delay in scpd's tap 9 path, after the
dlygate4sd1_1 and before the SHORT flop's D. The cell is not changed here. A scratch copy of the
schematic netlist with a buf_1 added at that point moved SHORT by 0.04 to 0.05 T, more than is
needed, and put both of its edges inside the window with at least 0.019 T of margin:

| corner and frequency | SHORT from clear | SHORT from set | wrong readings |
|---|---|---|---|
| tt, 600 MHz | 0.856 T | 0.869 T | 0 of 6 |
| ss_hot, 600 MHz | 0.856 T | 0.869 T | 0 of 6 |
| ss_hot, 300 MHz | 0.869 T | 0.881 T | 0 of 6 |
| ff_cold, 600 MHz | 0.869 T | 0.869 T | 0 of 6 |

Those runs swept SHORT alone, with the bench's SHORT steps, on scratch copies of the bench
and the cell netlist. A smaller delay (a load on the dlygate output, or a weaker gate in
place of the buf_1) would centre SHORT better. LONG, 450 MHz, and 300 MHz at tt and ff_cold were not
run with the change.

## Fix

A buf_1 now follows the dlygate4sd1_1 in scpd's SHORT path, which delays tap 9 at the flop by
about 40 ps. `signoff sim signoff/hundel.toml flags` (schematic, nominal devices, all three
corners) then gives no wrong reading of 36 at any corner. SHORT's thresholds from clear and from
set are 0.856 to 0.881 T, inside the window of 0.8375 to 0.9125 T at every frequency and corner,
and LONG's stay at 1.119 to 1.144 T.

| corner | SHORT at 300 / 450 / 600 MHz (up, down) | wrong readings | CPU |
|---|---|---|---|
| tt | 0.881, 0.881 / 0.869, 0.869 / 0.869, 0.856 | 0 | 357 s |
| ss_hot | 0.881, 0.869 / 0.869, 0.869 / 0.869, 0.856 | 0 | 310 s |
| ff_cold | 0.881, 0.881 / 0.869, 0.869 / 0.869, 0.869 | 0 | 398 s |
