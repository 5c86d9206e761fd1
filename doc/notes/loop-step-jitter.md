# Loop: jitter at T/200 is mostly time-step noise

At tt, 600 MHz, band 01 the behavioural loop shows dj_pp_ps = 5.4 at a step of T/200, and
6.8 after a change to the cells that moved nothing else, while VCTRL moves by only about
0.15 mV (under 1 ps of line delay) over the held cycles. The same run at T/400
(`--steps 400`) gives 1.2 ps, and the 450 MHz run gives 0.3 to 2.0 ps at T/200. Most of
the spread is therefore edge timing error of the integration, not pump ripple. The behavioural
drivers first switched over 50 mV (dcell) and 30 mV (pbuf) of input, which gave about 9 ps,
and were softened to 150 mV and 80 mV. A transistor run near the 8 ps limit should be repeated
at T/400 before the figure is trusted, which costs about twice the CPU time.
