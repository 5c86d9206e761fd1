# Alternating tap spacing from NMOS-only band switches

In the loop runs the tap spacings alternated short and long (178, 228, 197, 217 ps and so on at
ff_cold in band 01), and the pattern grew with the band load: at 300 MHz with units switched in it
reached 64 to 88 ps, while band 00 stayed near 13 ps. The pseudo-differential line carries every
tap edge on two interleaved single-ended chains (INP, tn0, T1, tn2 ... and INN, T0, tn1, T2 ...).
Each chain alternates a rising and a falling stage, and T(k+1) - T(k) is the falling delay of one
cell for even k and the rising delay for odd k. Any difference between the rising and the falling
output delay therefore shows up as alternating spacings, and the small keepers only remove part
of it.

The band units were behind NMOS switches. A unit then charges only to about VDD - Vth, so a
falling output has to pull the unit from there to mid-rail (about 0.15 V), while a rising output
has to lift it from 0 V to mid-rail (0.6 V) through a switch whose overdrive drops as it rises. The
rising edge saw about four times the load charge of the falling one. A scratch deck (ckin, line,
nine pbufs with 200 fF, VCTRL held for six cycles, schematic) shows it:

| run (schematic, scratch deck) | VCTRL | spacings PH0 to FB (ps) | worst error from delay/8 (ps) |
|---|---|---|---|
| tt, band 01, 300 MHz, NMOS switches | 0.60 V | 228 283 244 279 256 270 254 266 | 32.3 |
| tt, band 01, 300 MHz, transmission gates 4u + 4u | 0.65 V | 297 310 300 310 305 306 303 306 | 8.1 |
| ff_cold, band 01, 600 MHz, NMOS switches | 0.65 V | 135 166 142 164 148 158 149 157 | 17.2 |
| ff_cold, band 01, 600 MHz, transmission gates 4u + 4u | 0.65 V | 199 211 207 208 203 208 209 208 | 7.2 |
| ff_cold, band 01, 600 MHz, gates and a lead-in cell | 0.65 V | 209 206 210 203 206 208 207 206 | 4.0 |
| tt, band 00, 600 MHz, gates and a lead-in cell | 0.65 V | 146 152 147 151 149 150 149 151 | 3.5 |

We replaced each switch by a transmission gate (NMOS 2u and PMOS 2u, two fingers each), with two
small inverters in the cell for the PMOS gates, so the unit swings rail to rail and both edges see
the same charge. Because the unit now loads fully, the MIM unit shrank from 7u x 7u to 5u x 5u.

What remained was the first spacing. Tap 0 came from a cell driven by ckin's sharp edge, and
ckin's INP/INN skew (6 to 9 ps in the line, against under 3 ps into 10 fF) started the two chains
apart. A lead-in cell now sits between ckin and cell 0, and an end cell loads T9 and tn9, so every
tapped cell has a cell before and after it.

Stronger keepers were tried as well. At twice the width (0.6u and 1.2u) the alternation at ss_hot
in band 00 vanished (245 243 243 245 ps), but band 00 ran 14% slower at the top of the window
(1697 ps against 1487 ps at 0.655 V, ss_hot, 600 MHz, scratch deck), which would cost range_high
at ss_hot. The keepers stay at 0.3u and 0.6u.

The remaining error is set by the balance of the PMOS and NMOS starved currents, which the replica
in rbias holds only at DC. The spacing bench (tb/spacing.py) gives the figures in every band and at
every corner.
