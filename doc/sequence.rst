Start-up and band search
========================

The logic (hundel_ctrl, clocked by CK4) brings the loop up from reset and keeps watch on it
while it is locked. This page is the rule set that the logic and its model bench are built
to. The logic itself is not built yet, so in the transistor loop run the band, EN and PRE
come from bench sources.

Normal start
------------

RSTB low resets div4 and the logic. PRE holds VCTRL at its precharge level, just above the window (minimum delay)
and EN is low. The search then starts at the fastest band (BAND = 0). For each band we
release PRE and set EN. The detector's start control waits for the first FB edge after EN,
so its first comparison pairs that edge with the next reference edge and the delay can only
grow toward one period.

After 16 CK4 cycles (64 reference cycles) the logic reads the flags:

.. list-table::
   :header-rows: 1

   * - Flags after 16 CK4 cycles
     - Action
   * - VLO (line too long at the bottom of the window)
     - next slower band, from PRE; in the slowest band, FAIL
   * - VHI in the fastest band (line too short at the top of the window)
     - FAIL, because the reference is above the range
   * - VHI in any slower band
     - FAIL, because the faster neighbour was already rejected on VLO
   * - LONG, or a harmonic tap code, in the fastest band
     - FAIL
   * - VCTRL inside the window, LONG and SHORT clear, valid tap code, for 8 CK4 cycles
     - LOCK
   * - anything else once the band's time is up
     - FAIL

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
time. PRE therefore precharges VCTRL to a replica level a little above the window's top and
not to VDD. The loop bench prints the starting delay of its run (``start_delay_ps``), and the
tuning bench the delay of each band with VCTRL at VDD (``bandN_vdd_delay_ns``), the shortest
the line can ever be.

Checks that the logic bench must hold
-------------------------------------

- References at 1.02, 1.07 and 1.13 times each band's lowest frequency, at 250 MHz and at
  700 MHz, and just above the measured fmax of the fastest band: in range it locks, out of
  range it reports FAIL.
- Reference steps from 300 to 600 MHz and from 600 to 300 MHz while locked, and a sweep of
  300 to 600 to 300 MHz in 2% steps of 64 cycles: whenever LOCK is high the error is within
  40 ps and VCTRL is inside the window, and the loop relocks after each large step.
