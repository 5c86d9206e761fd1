Start-up and band search
========================

The logic (hundel_ctrl, clocked by CK4) brings the loop up from reset and keeps watch on it
while it is locked. This page is the rule set that the logic (rtl/hundel_ctrl.sv) and its
bench are built to. The same RTL runs in the transistor loop bench through d_cosim, where it
drives PRE, EN, ACQ and the band and reports LOCK.

Normal start
------------

RSTB low resets div4 and the logic. PRE holds VCTRL at its precharge level, just above the acquire window (near minimum delay)
and about 60 mV higher in band 11, and EN is low. The search then starts at the fastest band (BAND = 0). For each band PRE is
held for 8 CK4 cycles (53 ns at 600 MHz, 107 ns at 300 MHz), over eight time constants of the
precharge path at every corner, and we then release PRE and set EN. The detector's start control waits for the first FB edge after EN,
so its first comparison pairs that edge with the next reference edge and the delay can only
grow toward one period.

vwin has two windows, chosen by the logic's ACQ output. The keep window lies between vwin's
outer trips and the acquire window between its inner ones, which sit inside by a drift margin
of at least 20 K of temperature at the corner's line temperature coefficient. Both thresholds of
a side come from one ladder through one comparator, so they share its offset. ACQ is high
through precharge and acquisition, so the search sees only the acquire window.

From 16 CK4 cycles (64 reference cycles) after the release the logic acts on a fault that lasts
2 CK4 cycles in a row. A single bad cycle, before or after that decision time, only restarts
the count of good cycles:

.. list-table::
   :header-rows: 1

   * - Flags for 2 CK4 cycles, at or after 16 CK4 cycles
     - Action
   * - VLO (VCTRL below the acquire window), with or without LONG
     - next slower band, from PRE; in the slowest band, FAIL
   * - VHI in the fastest band (VCTRL above the acquire window)
     - FAIL, because the reference is above the range
   * - VHI in any slower band
     - FAIL, because the faster neighbour was already rejected on VLO
   * - LONG with VLO clear, or a harmonic tap code, in the fastest band
     - FAIL
   * - anything else that is not good
     - FAIL

LOCK rises after 8 CK4 cycles in a row with VCTRL inside the acquire window, LONG and SHORT
clear and a valid tap code, whenever they fall.

VLO is read before LONG because PH7 sampled at REF is also low for lines under 4T/7, so LONG
is set at release whenever a band is far too fast (300 MHz in band 00 at ff_cold, for example).
That band must step on VLO and not report the reference as above the range.

A lock point between a keep trip and its acquire trip is never accepted. Below the acquire
window the band steps to the next slower one, where the same reference lies higher in the
window. Above it the faster band, which the search tries first, accepts the reference. Only the
slowest band's bottom and the fastest band's top have no band left, and there the search
reports FAIL. The band overlap, taken on the acquire window with the comparators at their
offset limit, must stay at 10% or more at every corner, so that some band always accepts.

The last row exists so that no band can end in a state with no next step. For example a
reference a little above the range at ss_hot (700 MHz against a fastest band that reaches
620 MHz) settles at one period with VCTRL above the window, VLO and LONG clear and a valid
tap code. Without the VHI rows the search would wait for ever. The tap code is valid when
the eight synchronised phases form one cyclic run of three to five ones. A harmonic lock
gives two runs.

Lock and drift
--------------

While locked, ACQ is low for six CK4 cycles and high for two, in turn, so vwin reads the keep
window at five edges of every eight and the acquire window at one. A comparator decision
latched on a CK4 edge belongs to the ACQ of the cycle before that edge and reaches the logic
through two synchroniser flops, so the flags read in a cycle belong to the ACQ of three cycles
before. A decision latched on an edge where ACQ changed is never used, because the tap was
moving while the comparator resolved.

VCTRL outside the acquire window sets DRIFT (STATUS bit 6), and the band and LOCK are kept.
DRIFT holds until PRE rises for the next search (a restart through CONTROL, a loss of lock,
or ENABLE returning high) or until reset, so the PHY can read it at a time of its choosing. The PHY chooses when to
restart the search, for example between bursts, with CONTROL bit 7 (RESTART).

Loss of lock
------------

VCTRL outside the keep window in 2 keep samples in a row, or LONG, SHORT or an invalid tap
code for 2 CK4 cycles, drops LOCK. On the next CK4 edge the logic asserts PRE, clears EN and
restarts the whole search from the fastest band, so the capture side hears of the loss a
cycle before the phases move. RESTART and ENABLE drop LOCK the same way. Reset is the only
exception, since RSTB clears LOCK and raises PRE at once. The logic does not
step to a neighbouring band, because after a large reference change (300 MHz to 600 MHz while
locked in the slowest band) no neighbour is defined by the flags, and a search that only steps
slower would never reach the right band.

Once VCTRL leaves the keep window, LOCK falls within 8 CK4 cycles. The worst case is a crossing
just after the last keep decision of a frame: four edges to the next keep decision, one more
for the second bad one, two synchroniser flops and the LOCK register.

Timing of the window flags
--------------------------

vwin's comparators latch on the CK4 rising edge, and VLO and VHI change 0.33 to 0.71 ns after
that edge (the model bench's fitted ``vwin_delay_ps`` on the schematic: 334 ps at ff_cold,
458 ps at tt and 710 ps at ss_hot). The window bookkeeping above counts on the first flop of the
flag synchroniser sampling the old flags on that same edge and the new ones on the next. If the
flop caught a flag on the edge that latched it, every decision would be read one cycle early and
charged to the wrong window next to an ACQ change. The layout of the logic must therefore hold
two constraints on VLO and VHI, taken against CK4 at vwin's clock pin:

.. list-table::
   :header-rows: 1

   * - Check
     - Constraint
   * - hold at the first synchroniser flop
     - input delay of at least 0.33 ns (``set_input_delay -min``), so the clock skew from vwin to
       the flop plus the flop's hold time must stay under 0.33 ns
   * - setup at the first synchroniser flop
     - input delay of at most 0.71 ns (``set_input_delay -max``) against the CK4 period

These inputs are timed, not declared false paths. The synchroniser is still needed, because a
comparator held near its threshold can resolve late.

Precharge level and the detector's blind time
---------------------------------------------

At VCTRL = VDD the line is at its shortest. After a comparison the FB flop is still set or
in reset for its clock-to-Q plus the reset pulse, and an FB edge that arrives in that time
is lost. The next reference edge then reads as "line long" and the pump holds VCTRL at the
rail. So the starting delay of every band at every corner must exceed the detector's blind
time. PRE therefore precharges VCTRL from a copy of vwin's VHI ladder to a level a little above
the window's top, and not to VDD. The loop bench prints the starting delay of its run (``start_delay_ps``), and the
tuning bench the delay of each band with VCTRL at VDD (``bandN_vdd_delay_ns``), the shortest
the line can ever be.

Checks that the logic bench must hold
-------------------------------------

- References at 1.02, 1.07 and 1.13 times each band's lowest frequency (the longest line on the
  acquire window) lock. The IP has no absolute frequency reference, so out of range means
  outside the range measured at the corner: 0.95 times fmin and 1.05 times fmax, plus 250 and
  700 MHz where they fall outside, must report FAIL.
- Reference steps from 300 to 600 MHz and from 600 to 300 MHz while locked, and a sweep of
  300 to 600 to 300 MHz in 2% steps of 64 cycles: whenever LOCK is high the error is within
  40 ps and VCTRL is inside the keep window, once the settling after each step has passed (LONG
  and SHORT trip near 0.87 and 1.13 T, so LOCK is a coarse flag), and the loop relocks after
  each large step.
- A slow drift of the line's delay after lock, in both directions: inside the keep window LOCK
  holds and DRIFT is set, and past it LOCK falls at least one CK4 cycle before PRE rises and
  the loop locks again.
- Starts whose lock point lies between a keep trip and its acquire trip never lock in that band.
- A one-cycle flag between a band's decision time and LOCK neither fails the search nor steps
  the band.
- PRE is held for at least four time constants of the precharge path at the fastest CK4, and
  VCTRL is within 20 mV of its precharge level when PRE falls.
