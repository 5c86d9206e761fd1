# Closed-loop bench

tb/loop.py runs the whole IP (subckt hundel, instance x1) at 600 MHz from a preset band and
lets it acquire from minimum delay. The preset band is the one the search settles in at the
corner (band 00 at tt and ss_hot, band 01 at ff_cold), and `--band` overrides it. CKIN comes
from a pulse source through 50 ohm with 50 ps edges, VDD from the corner supply through 1 ohm
(ramped up over the first nanosecond), and each of PH0 to PH7 carries 200 fF. RSTB
is held low for the first four cycles. PRE and EN are both switched half a cycle after the
17th CKIN edge, once C1 and C2 have charged to the precharge level after the supply ramp, so the
line starts at minimum delay with a large phase error. After release
we let the loop settle for 60 reference cycles (`--settle`) and then measure 64 held cycles
(`--held`). The run uses trap with a step of at most T/200 throughout (`--steps` raises it)
and writes the saved nodes to loop.txt in the run folder.

## Phase error and pairing

The phase error of cycle n is e[n] = t(FB, n) - t(PH0, n + 1), with t the 50% rising
crossing, so e is negative while the line is short. Edge n of FB is the one launched by PH0
edge n. We pair edges by count from the first PH0 edge after release, where the line is still
under one period, and never by nearness. A line that has grown to two periods then shows
e near +T and a period count of 2, instead of looking locked.

## Figures

| figure | meaning |
|---|---|
| locked | 1 when, over the held cycles, e spreads by under 1% of T, its mean is within T/8, VLO and VHI are low at every held REF edge, VCTRL stays between vwin's trips at the corner (`--window` overrides them), and the line holds exactly one period |
| spe_ps, dj_pp_ps | mean and peak-to-peak of e over the held cycles |
| power_mw | mean of V(VDD pin) times the supply current over the held cycles |
| spacing0_ps to spacing7_ps | PH1 - PH0 up to FB - PH7, means over the held cycles |
| tap_sys_err_ps | largest distance of a spacing from T/8 |
| slew0_ps to slew8_ps | 20% to 80% rise time at the pbuf inputs t0 to t8 |
| long_release, short_release | LONG and SHORT half a cycle after the third REF edge after EN |
| long_lock, short_lock | the same after the last held cycle |
| vctrl_v | mean VCTRL over the held cycles |
| cycles_to_lock | first cycle after release from which e stays within 1% of T of its mean over the held cycles, or -1 when it never does |
| start_delay_ps | line delay FB - PH0 of the first cycle after release, the starting delay that must clear the detector's blind time |
| cpu_s | ngspice CPU seconds |

Any failed simulation or unreadable result makes the script exit non-zero. loop_cycles.txt
in the run folder keeps e and VCTRL per cycle, and `python3 tb/plot_lock.py OUT.png --dir RUN`
draws them.

## Behavioural loop

`python3 tb/loop.py --behavioural` runs the same bench on tb/behavioural.spice, which holds
stand-ins for the nine leaf cells with their real port orders. When SIGNOFF_HEADER is unset it
writes its own tt header (mos_tt, res_typ, cap_typ, 27 C, 1.2 V), and its run folder is
build/loop-behavioural unless `--dir` is given. The kit standard cells are included beside the
behavioural cells because spice/dline.spice uses kit inverters as OUTN dummies. `--line` points
at another dline level.

| cell | model |
|---|---|
| dcell | node currents follow (VBN - 0.30)^1.5 for pull-down and (VDD - VBP - 0.30)^1.5 for pull-up, divided by 1, 2, 3, 4 with the band. 125 ps a cell in band 00 at VCTRL = 0.70 V |
| rbias | VBN = VCTRL, VBP = VDD - VCTRL, IB sinks 50 uA at VBN = 0.60 V with the same law |
| cp | IB into 1 kohm from VDD, pump current IB times 1, 1/2, 1/3, 1/4 |
| lf | C1 = 1.5 pF, R2 = 2 kohm, C2 = 0.5 pF. PRE pulls both nodes to 0.75 V through 1 kohm |
| scpd | XSPICE flops, clock-to-Q and reset 100 ps, 200 ps in the reset AND, start control as in the transistor cell |
| vwin, div4 | XSPICE flops on CK and CK4, window 0.50 V and 0.70 V |
| ckin, pbuf | current-limited drivers, about 40 ps edges from ckin and 50 ps into 200 fF from pbuf |

## Behavioural results at tt

These come from behavioural cells with the standalone tt header at the default step of T/200.
The first three rows used a bare ten-cell dline level of the same port order (no dummies or
wire loads), and the band 00 row was run before the 1 Gohm node shunt was added. The last row
used spice/dline.spice.

| run | locked | spe_ps | dj_pp_ps | VCTRL (V) | cycles_to_lock | power_mw | tap_sys_err_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| band 01, 600 MHz | 0 | -0.04 | 6.8 | 0.781 (VHI set) | 31 | 2.81 | 1.9 | 47 |
| band 01, 450 MHz | 1 | 1.70 | 2.0 | 0.697 | 27 | 2.29 | 1.8 | 49 |
| band 00, 600 MHz | 0 | -1307 | 4.8 | 1.140 | -1 | 2.50 | 165 | 50 |
| band 01, 600 MHz, spice/dline.spice | 0 | 0.35 | 5.6 | 0.821 (VHI set) | 26 | 2.85 | 1.8 | 60 |

At 600 MHz band 01 the loop acquires cleanly but settles above the window, and band 00 never
leaves minimum delay. Both are explained in loop-band01-window.md and loop-blind-zone.md. The
behavioural power only counts the charging currents of the stand-ins and says nothing about
the transistor budget.

The behavioural lf now precharges VCP and VCTRL to 0.75 V, as the transistor lf does, instead of
VDD. With that, `make loop-behavioural` (band 00, 600 MHz, tt header) locks: locked 1, spe_ps
-0.96, dj_pp_ps 0.58, VCTRL 0.628 V, settled in 13 cycles from a starting delay of 1075 ps, in
72 CPU-s.
