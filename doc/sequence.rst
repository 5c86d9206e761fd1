Start-up and band search
========================

The logic (hundel_ctrl, clocked by CK4) brings the loop up from reset and keeps watch on it
while it is locked. This page is the rule set that the logic (rtl/hundel_ctrl.sv) and its
bench are built to. The same RTL runs in the transistor loop bench through d_cosim, where it
drives PRE, EN and the band and reports LOCK.

Normal start
------------

RSTB low resets div4 and the logic. PRE holds VCTRL at its precharge level, just above the window (minimum delay)
and about 60 mV higher in band 11, and EN is low. The search then starts at the fastest band (BAND = 0). For each band PRE is
held for 8 CK4 cycles (53 ns at 600 MHz, 107 ns at 300 MHz), over eight time constants of the
precharge path at every corner, and we then release PRE and set EN. The detector's start control waits for the first FB edge after EN,
so its first comparison pairs that edge with the next reference edge and the delay can only
grow toward one period.

After 16 CK4 cycles (64 reference cycles) the logic reads the flags:

.. list-table::
   :header-rows: 1

   * - Flags after 16 CK4 cycles
     - Action
   * - VLO (line too long at the bottom of the window), with or without LONG
     - next slower band, from PRE; in the slowest band, FAIL
   * - VHI in the fastest band (line too short at the top of the window)
     - FAIL, because the reference is above the range
   * - VHI in any slower band
     - FAIL, because the faster neighbour was already rejected on VLO
   * - LONG with VLO clear, or a harmonic tap code, in the fastest band
     - FAIL
   * - VCTRL inside the window, LONG and SHORT clear, valid tap code, for 8 CK4 cycles
     - LOCK
   * - anything else once the band's time is up
     - FAIL

VLO is read before LONG because PH7 sampled at REF is also low for lines under 4T/7, so LONG
is set at release whenever a band is far too fast (300 MHz in band 00 at ff_cold, for example).
That band must step on VLO and not report the reference as above the range.

The last row exists so that no band can end in a state with no next step. For example a
reference a little above the range at ss_hot (700 MHz against a fastest band that reaches
620 MHz) settles at one period with VCTRL above the window, VLO and LONG clear and a valid
tap code. Without the VHI rows the search would wait for ever. The tap code is valid when
the eight synchronised phases form one cyclic run of three to five ones. A harmonic lock
gives two runs.

Loss of lock
------------

While locked, VLO, VHI, LONG, SHORT or an invalid tap code for 2 CK4 cycles drops LOCK. The
logic then asserts PRE, clears EN and restarts the whole search from the fastest band. It
does not step to a neighbouring band, because after a large reference change (300 MHz to
600 MHz while locked in the slowest band) no neighbour is defined by the flags, and a
search that only steps slower would never reach the right band.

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

- References at 1.02, 1.07 and 1.13 times each band's lowest frequency lock. The IP has no
  absolute frequency reference, so out of range means outside the range measured at the
  corner: 0.95 times fmin and 1.05 times fmax, plus 250 and 700 MHz where they fall outside,
  must report FAIL.
- Reference steps from 300 to 600 MHz and from 600 to 300 MHz while locked, and a sweep of
  300 to 600 to 300 MHz in 2% steps of 64 cycles: whenever LOCK is high the error is within
  40 ps and VCTRL is inside the window, once the settling after each step has passed (LONG
  and SHORT trip near 0.87 and 1.13 T, so LOCK is a coarse flag), and the loop relocks after
  each large step.
- PRE is held for at least four time constants of the precharge path at the fastest CK4, and
  VCTRL is within 20 mV of its precharge level when PRE falls.
