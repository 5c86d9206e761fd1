# Phase step: model against transistors

After its 64 held cycles the loop bench moves every reference edge 25 ps later and compares
the next 33 values of e[n] with the model's phase_step from a locked state. In a DLL the step
passes straight down the line, so e[n] sees it for one cycle only (e[0] close to -25 ps) and
then shows the loop's own correction of that one error.

## What the runs show

At ss_hot (`signoff sim signoff/hundel.toml loop --corner ss_hot`, schematic, band 00 kept by
the search, model fitted from the same run's block benches) the transistors answer with a
small positive error that peaks at +1.56 ps six cycles after the step and decays with a time
constant of about 15 cycles, down to +0.19 ps 32 cycles after it. The model overshoots to
+4.2 ps and stays there for the whole window.

Started from the transistors' held VCTRL (0.621 V) the model also drifts towards its own lock
point (0.615 V) during the step, which gave agree_err_pct 17.6 in that run. The bench now
settles the model for 200 cycles first and steps it from its own lock, and the same run's
loop.txt, analysed again with that change, gives 15.4%.

The model's offset after the step hardly depends on the step's size. The same parameters at
0.615 V give, 32 cycles after the step:

| step (ps) | e[32] (ps) | e[32] / step |
|---|---|---|
| 6.25 | 3.9 | 0.63 |
| 12.5 | 4.0 | 0.32 |
| 25 | 4.0 | 0.16 |
| 50 | 4.2 | 0.08 |

So the model holds about +4 ps more after any late step, as a dead band would, and its own
linearity figure (model_nonlinearity_pct, the 25 ps response against twice the 12.5 ps one)
is 15.4% at ss_hot. This is a property of the model, not of the transistors. Until the model
is mended, the agreement row measures mostly that offset, and a step smaller than 25 ps makes
it worse, not better.
