# Loop: band 01 cannot hold 600 MHz inside the window

The behavioural cell gives 125 ps in band 00 at VCTRL = 0.70 V and twice that in band 01, so
band 01 is at least 250 ps a cell anywhere in the 0.50 to 0.70 V window. At 600 MHz each cell
must give T/8 = 208 ps. In the run at tt, 600 MHz, band 01 the loop acquires in 31 cycles with
a static error of -0.03 ps, but VCTRL settles at 0.781 V with VHI set, so the bench prints
locked = 0. At 450 MHz the same band locks at 0.697 V and every lock condition holds.

With these cell figures 600 MHz belongs in band 00, which then needs the detector fix in
loop-blind-zone.md. The default band of tb/loop.py is still 01 and should be set from the
tuning bench once the transistor cells exist.
