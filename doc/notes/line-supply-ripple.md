# Supply ripple at the last tap

tb/supply.py first finds the VCTRL that gives one period of line delay at 600 MHz (a stepped run of
bands 00 and 01 between vwin's trips, as in the taps bench), then holds it and puts 10 mV peak-to-peak of 50 MHz on the
source that feeds VDD through 1 ohm, as in the loop bench. The clock source itself is clean. The
figure is the peak-to-peak of FB's edge time against its reference edge over four ripple periods
after one period of settling, with the mean taken out. It includes ckin, the lead-in cell and the
buffers, because all of them sit on the rippled VDD. The line alone (FB - PH0) is printed as well.

| figure (supply bench, schematic; tt and ss_hot chose the band on the threshold-based window, which gives band 00 there as well) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 00 | 00 | 01 |
| VCTRL (V) | 0.542 | 0.612 | 0.565 |
| jitter_pp_ps (FB against the reference) | 9.57 | 18.41 | 9.65 |
| line_pp_ps (FB - PH0) | 6.88 | 8.84 | 7.65 |
| cpu_s | 426 | 390 | 534 |

The loop does not follow 50 MHz, so these are open-loop figures. At ss_hot the row has about 1.6 ps
of room. About half of the jitter there comes from outside the line (ckin, the lead-in cell and the
buffers), which is where to look first if the margin must grow.
