# Two-stage idle buffer rang with the loop

The two-stage idle buffer (pair, PMOS output device at the diode's current density, Miller
capacitor CC) took the idle node's systematic offset under 1 mV and brought the pdcp bench's
nominal error within 2 ps at every point and corner. In the transistor loop at tt it did not
hold: the loop kept a limit cycle of about 20 reference cycles (33 ns) and +-30 ps at the last
tap, with VCTRL swinging by 9 mV. The loop bench gave locked = 0, dj_pp_ps = 61.4,
spe_ps = +5.4, model_agreement 188.7% and power_mw = 5.67 (loop bench at tt, 600 MHz, schematic,
in a run folder that was later reused for the next loop run). The pdcp bench runs only six
cycles from an operating point, so it could not show this.

A scratch deck of cp alone at tt (band 00, IB = 100 uA, VCP held at 0.55 V and then stepped by
5 mV, UP and DN pulsed for 360 ps every 1.667 ns) shows the cause. After the step the buffer's
offset swung from -5.4 to +2.8 to -3.5 mV with the same period of about 20 cycles and hardly
decayed. With CC at 10 um square it grew, at 20 and 25 um it was slower still, and the idle
capacitor CI (0 to 16 um square) did not change the period. The follower of the cell before
settled the same step within four cycles.

The idle node's lag sets the charge at every turn-on (the switches' common nodes follow the
offset), so a buffer that rings at 30 MHz puts a charge into VCP that the loop answers a quarter
period late. We went back to the five-transistor follower, at L = 2 um for the pair and the
loads, which halves its offset and settles the same step in about ten cycles without ringing.
Its offset costs up to -21 ps at the window's bottom at ss_hot (nominal devices), which is the
price of a stable loop until a buffer is found that has neither the offset nor a slow mode.
