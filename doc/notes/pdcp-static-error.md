# Static phase error: the pump's steering gap

With nominal devices the detector and pump settle with FB early by 12 to 50 ps, and almost all of
it is charge that the pump delivers into VCP when UP and DN are equally wide. The cause is the
gap in which both switches of a steering pair are off, which is longer for the sink than for the
source at the switches' turn-off.

## Figures

All figures are from the schematic, with the pdcp bench (`signoff sim signoff/hundel.toml pdcp
--corner C --samples 0`, nominal devices) at 600 MHz. The bench and its terms are described in
the note on the pdcp bench. Negative errors mean FB early, as in the loop bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| window (vwin's references, 15 mV inward) | 0.513 to 0.685 V | 0.475 to 0.641 V | 0.531 to 0.715 V |
| reset overlap | 362 ps | 508 ps | 263 ps |
| static error, bottom / lock / top | -28.2 / -22.0 / -17.1 ps | -49.9 / -31.7 / -30.7 ps | -23.2 / -19.9 / -12.0 ps |
| sink current, bottom / lock / top | 11.6 / 50.1 / 95.2 uA | 7.2 / 49.4 / 52.7 uA | 19.7 / 45.2 / 163.7 uA |
| charge at equal widths, bottom / lock / top | 0.34 / 1.14 / 1.72 fC | 0.35 / 1.45 / 1.50 fC | 0.48 / 0.95 / 2.18 fC |
| detector path skew | 0.5 to 0.8 ps | -2.6 to -2.5 ps | 0.4 to 1.0 ps |
| pump term (DC mismatch -0.1 to +0.36%) | -0.6 to -0.4 ps | -1.0 to +0.5 ps | -1.0 to -0.6 ps |
| stray charge, bottom / lock / top | -28.5 / -22.1 / -17.5 ps | -46.4 / -29.5 / -28.7 ps | -22.8 / -19.3 / -12.4 ps |
| FB's buffer against PH0's (MIM dummy against 200 fF) | +0.2 ps | +5.3 ps | -2.6 ps |

The lock point agrees with the loop bench (-23.0, -32.1 and -18.3 ps at 600 MHz) within 1.6 ps.
The design review (second round) asks for 10 ps or less before mismatch at the window's bottom,
middle and top at every corner; the bench runs the lock point in place of the middle, which it
does not run. No point at any corner meets 10 ps, and ss_hot at the window's bottom is over the
40 ps limit of the row before any mismatch.

The dummy term is not part of spe_ps, which is taken at the buffer outputs. At ss_hot the MIM
dummy (cap_wcs) makes FB's buffer 5.3 ps slower than PH0's with its 200 fF lane load, so a lane
at tap 8 would be 5.3 ps earlier still.

## Under mismatch

20 samples a corner (`signoff sim signoff/hundel.toml pdcp --samples 20 --corner C -j 3`,
schematic, the worst of the three points in each sample):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mean | -39.6 ps | -59.8 ps | -29.8 ps |
| sigma | 13.1 ps | 18.1 ps | 10.1 ps |
| mean - 3 sigma, mean + 3 sigma | -78.9, -0.2 ps | -114.1, -5.5 ps | -60.1, +0.5 ps |
| worst sample | -69.7 ps | -99.6 ps | -50.7 ps |
| sigma at bottom / lock / top | 21.5 / 11.3 / 15.2 ps | 27.8 / 15.0 / 21.2 ps | 15.3 / 9.2 / 9.8 ps |
| detector path skew sigma | 9.5 to 11.7 ps | 13.5 to 16.6 ps | 6.5 to 8.3 ps |
| FB's buffer against PH0's, sigma | 3.6 to 4.4 ps | 4.2 to 5.4 ps | 3.0 to 3.9 ps |
| DC pump mismatch sigma | 2.4 to 4.6% | 2.3 to 4.0% | 2.2 to 4.8% |
| CPU a sample (mean, largest) | 38.2, 47.2 s | 36.3, 41.2 s | 35.8, 39.6 s |

The samples ran three at a time with 9 to 12 ngspice runs on the machine in all.

The row (within 40 ps, mean +- 3 sigma) is missed at every corner, and so is its stretch. The
spread alone uses up the row: 3 sigma is 30 ps at ff_cold, 39 ps at tt and 54 ps at ss_hot.
The spread comes from three sources: the detector path skew (scpd's REF and FB flops and their
output stages), the pump's DC mismatch on the long reset overlap (each 1% is 3.6
ps at tt and 5.1 ps at ss_hot), and the stray charge. The DC pumps are other devices than the
transient's, so the split of a single sample is only indicative; the path skew comes from the
same copy. Keeping the worst of three independent copies also widens the spread over that of one
die.

## Cause

The charge at equal widths grows with the pump current. Divided by the sink current it is 29,
23 and 18 ps at tt, so it behaves as if the source ran about 20 ps longer than the sink in each
pulse. The DC mismatch accounts for under 1 ps of it.

A run with the internal nodes saved (tt, lock point, nominal devices) shows why. UP and UPB cross
near VDD/2, where the source switches MUP and MUPI (PMOS, source at about 0.79 V) are both off,
and DN and DNB cross where MDN and MDNI (NMOS, source at about 0.38 V) are both off. In that gap
each current source charges its own drain node: nsrc rises from 0.79 to 0.89 V at turn-on and to
0.84 V at turn-off, and nsnk falls from 0.38 to 0.29 V at turn-on and to 0.20 V at turn-off. We
read this as follows. At turn-on the stored charge then flows into VCP and little is lost. At
turn-off it flows into the idle node, so each current stops feeding VCP at the start of its gap.
The sign of the charge, and nsnk's larger swing on the smaller node, point to the sink's gap at
turn-off as the longer one, so VCP gains charge in every cycle and the loop answers with FB
early. The what-if runs below support this, since shortening the sink's gap cuts the charge.

## What a cell change would give

These are what-if runs of the same bench on scratch copies of the cp netlist (nominal devices,
schematic). The committed cells are unchanged.

| change in cp | worst at tt | worst at ss_hot | worst at ff_cold | note |
|---|---|---|---|---|
| none | -28.2 ps | -49.9 ps | -23.2 ps | |
| MUP, MUPI 1 um (from 2 um) | +42.7 ps (top) | not run | not run | the source runs out of headroom at the window's top |
| MUP, MUPI 1.5 um | -26.8 ps | not run | not run | |
| MDN, MDNI 2 um (from 1 um) | -13.1 ps | -29.6 ps | not run | most of the gain is a DC mismatch of -1 to -3.4%, because the replica's MRD was left at 0.3 um |
| MDN, MDNI 3 um, MRD 0.75 um | -13.8 ps | -24.4 ps | -12.1 ps | stray term -10 to -23 ps; DC mismatch -0.1 to -1.8% |
| MDN, MDNI 4 um, MRD 1 um | not run | -18.3 ps | not run | bottom -14.2 ps, top -15.8 ps |

Wider sink switches need less gate overdrive, which shortens the sink's gap, and scaling the
replica's sink switch with them keeps the trim loop matched. At 3 um the error falls by about
half at every corner, and at 4 um ss_hot falls from -49.9 to -18.3 ps, but neither reaches 10 ps.
The wider switches also load DN and DNB more, which these runs include. Removing the gap itself
is the change we expect to reach 10 ps: the steering pairs should overlap (make before break),
for example by driving each pair from gate levels that cross where both switches conduct, or by
a small delay on the turn-off edge of the sink pair. That is a change to cp and to scpd's output
stage and has not been tried. Either way the spread under mismatch must fall as well before the
row can be met.
