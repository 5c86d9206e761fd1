# Start level from a copy of vwin's ladder

The loop starts from minimum delay, and minimum delay is set by the level that lf forces on C1
while PRE is high. The first precharge used a diode replica of the starving device fed through
6 kohm. Its level (0.75 V at tt, 0.77 V at ss_hot, 0.73 V at ff_cold) did not follow vwin's VHI
trip (0.699 V, 0.655 V, 0.730 V), so at ss_hot VCTRL was released 65 mV above the window. Above
the window the line's gain is a fraction of its in-window value, and the ss_hot loop bench spent
cycles 0 to 9 crawling down to the window. It settled within 1% of T in 34 cycles at ss_hot, 22 at
tt and 26 at ff_cold (loop bench, 600 MHz, schematic), against the 24 we aim for.

## Design

vwin sets its VHI reference (refhi) with a resistor ladder from VDD through Rtop, Ra and Rb into
a diode NMOS of 10u/0.5u. The DC operating point of vwin alone puts refhi at 0.6997 V at tt,
0.6556 V at ss_hot and 0.7300 V at ff_cold, which equals the measured trips. lf now holds its
own copy of that ladder:

| device | size | purpose |
|---|---|---|
| MPS | PMOS 40u/0.13u, 8 fingers | turns the ladder on only while PRE is high |
| RU | rppd 20u x 91u | Rtop at 40 times the width, the tap moved 6u down |
| RD | rppd 20u x 88u | Ra + Rb at 40 times the width |
| MND | NMOS 400u/0.5u, 20 fingers | vwin's diode at 40 times the width, same current density |
| MN1, MP1 | NMOS 8u, PMOS 16u, L 0.13u | transmission gate from the tap to VCP |

Every device is a scaled copy, so the tap follows refhi over process, supply and temperature.
The switch drop differs by corner, and the tap is placed so that the level lands 8 to 15 mV
above refhi (11, 8 and 15 mV at tt, ss_hot and ff_cold in a scratch transient of lf with rbias
and vwin). Only VCP is switched: VCTRL follows through R2 within a fraction of a
nanosecond, and C2 sees no switch charge at release. The ladder draws about 0.45 mA at tt (scratch transient of lf with rbias) while
PRE is high and nothing once it is low, so the power row, taken in lock, does not see it.

## Results

The level held by PRE is the charge-kick bench's `precharge_level_v` (VCTRL averaged over a
clock period with the line running). The loop figures are from `signoff sim signoff/hundel.toml
loop --corner C`, and the off-nominal rows from tb/loop.py with `--frequency` and `--band` and
`--held 32`. All figures are from the schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCTRL held by PRE | 0.711 V | 0.663 V | 0.739 V (start-up bench, at release) |
| vwin VHI trip | 0.699 V | 0.655 V | 0.730 V |
| cycles_to_lock, 600 MHz, band as preset | 21 | 9 | 27 |
| start_delay_ps, 600 MHz | 965 | 1486 | 1028 |
| VCTRL in lock, 600 MHz | 0.542 V | 0.617 V | 0.572 V |

At 450 MHz in band 01 at tt the loop settles in 31 cycles (start delay 1547 ps, VCTRL 0.584 V
in lock, static phase error -25.0 ps). The run at 300 MHz in band 01 at ss_hot was not made.

The tracking level removes the crawl above the window: at ss_hot the loop now settles in 9
cycles in place of 34. At ff_cold in band 01 and at 450 MHz in band 01 at tt the count stays
above 24, because there the release level is far above the lock point and the loop gain is low.
The tails of those runs shrink by a ratio of 0.84 to 0.88 a cycle.

## Loop gain and C1

We tried a smaller C1 to speed up the tail. With C1 at 18u x 18u (about 0.49 pF) and the tap
moved 1u up the ladder, the loop bench gave 11 cycles at tt and 17 at ff_cold (band 01), but at
tt the error overshot its final value by 5 ps, and at ss_hot the first cycle cut the error from
-135 ps to -29 ps relative to its final value, overshot by 38 ps and rang back, taking 15
cycles. At ss_hot the line starts at 1499 ps, so the gap from FB to the next REF is shorter
than the detector's ARM latency, and the first DN is nearly two periods wide. A smaller C1 turns
that pulse into a larger first step. The charge-kick bench puts beta at 0.14 at tt and 0.07 at
ss_hot with C1 at 1.45 pF, so the 0.49 pF filter would put tt near 0.32, at the 0.33 bound that
the correction lag allows. C1 is therefore back at 31u x 31u. Speeding up band 01 needs beta
evened out over bands and corners, which belongs to the pump's band fractions and the line's
band gains.

## Precharge time constant

After a loss of lock the logic holds PRE while VCTRL returns to the start level. The charge-kick
bench measures this return three times at each corner: when PRE rises with VCTRL at the
600 MHz lock point, after 0.5 pC is taken out of C1, and after 0.5 pC is put into it. The
figures are from VCTRL averaged over one clock period, because the running line puts a few
millivolts of clock ripple on it.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tau_pre_ns (from the lock point) | 4.12 | 5.82 | not measured |
| tau_below_ns | 4.08 | 5.55 | not measured |
| tau_above_ns | 3.62 | 4.72 | not measured |
| settle_pre_ns (2%) | 14.9 | 20.0 | not measured |
| pre_hold_ck4 | 3 | 4 | not measured |

By hand, the ladder's tap and the switch give about 1.3 kohm, and with the line's gate load on
VCTRL the filter node holds about 3 pF, which fits these figures.

PRE must be held for four time constants at the fastest CK4 (150 MHz, 6.67 ns a cycle), which
is the `pre_hold_ck4` row above. The old replica needed about 13 ns a time constant.

The same ladder now has a second tap for band 11, about 60 mV above this level
(see "Precharge level by band").
