# vwin, the control window comparators

vwin tells the logic whether VCTRL has left the control window. It has two clocked comparators on
CK4. VLO is set while VCTRL is below the low edge and VHI while it is above the high edge. Both
flags change just after a rising CK edge and hold for the whole cycle.

## Ports

| port | dir | function |
|---|---|---|
| VCTRL | in | control voltage, gate load only |
| CK | in | CK4, 75 to 150 MHz |
| VLO | out | VCTRL below the low edge |
| VHI | out | VCTRL above the high edge |
| VDD, VSS | supply | |

## Thresholds

The window has to follow the threshold of the starving NMOS (sg13_lv_nmos, L 0.5 um), so both edges
come from a replica of it. A diode-connected NMOS (W 10u, L 0.5u) is fed about 10 uA through a
string of three rppd resistors (w 0.5u, l 97u, 39u and 43u from VDD down). The tap above the diode
(reflo) sits about 0.22 V over the diode voltage and the next one (refhi) 0.2 V higher still. The
diode runs in saturation near threshold, so the taps move with the saturation threshold of the
starving device. A 10u x 10u MIM capacitor on each tap keeps supply and clock noise off it.

## Comparators

Each comparator is a static preamplifier followed by a StrongARM latch and an SR latch of two
nand2 cells. The preamplifier has an NMOS pair (W 4u, L 0.5u), PMOS diode loads (W 1u, L 1u) and a
tail that mirrors the replica current. Its gain is about 2.8 at tt. It keeps the latch kickback off
VCTRL and off the resistor taps, which gave up to 53 mV of ripple and 20 mV of hysteresis without
it. The StrongARM input pair is also W 4u, L 0.5u, and a buf_2 gives both latches a local clock.
The low comparator compares reflo with VCTRL and the high one VCTRL with refhi.

## Offset estimate

The kit gives a threshold mismatch of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos,
for each device. Referred to the input, with the preamplifier gain of 2.8:

| source | sigma |
|---|---|
| preamplifier pair, 2 um2 each | 3.9 mV |
| PMOS loads, 1 um2 each, divided by the gain | 1.1 mV |
| StrongARM pair, divided by the gain | 1.4 mV |
| total | 4.3 mV |

So 3 sigma is about 13 mV, inside the 15 mV budget. Mismatch of the replica and the resistors
moves both window edges together and is not included. No mismatch run has been made.

## Results

The trips come from tb/vwin_trips.py (schematic). CK is 150 MHz from a 50 ohm source with 50 ps
edges through a sg13g2_buf_2, and VCTRL ramps from 0.2 to 1.0 V and back at 2 mV a cycle behind
1 kohm and 1 pF. Each trip is the mean of the up and down ramps. The threshold Vth is given two
ways for W/L 1u/0.5u: extrapolated from the peak gm at Vds 50 mV, and from the peak slope of the
square root of Id at Vds 0.6 V.

| corner | VLO trip | VHI trip | Vth, linear | Vth, saturation | window over linear Vth | window over saturation Vth |
|---|---|---|---|---|---|---|
| tt | 0.497 V | 0.701 V | 0.330 V | 0.273 V | +0.167 to +0.371 V | +0.224 to +0.428 V |
| ss_hot | 0.461 V | 0.657 V | 0.308 V | 0.241 V | +0.153 to +0.349 V | +0.220 to +0.416 V |
| ff_cold | 0.515 V | 0.731 V | 0.324 V | 0.272 V | +0.191 to +0.407 V | +0.243 to +0.459 V |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply power at 150 MHz, VCTRL 0.6 V | 59 uW | 49 uW | 73 uW |
| VCTRL input capacitance (1 MHz, CK low) | 22 fF | 25 fF | 22 fF |
| hysteresis, VLO / VHI | 5.5 / 5.5 mV | 5.5 / 9.5 mV | 5.4 / 5.5 mV |
| VCTRL glitch at CK edges (1 kohm, 1 pF) | 4 to 7 mV p-p | 3 to 5 mV p-p | 5 to 9 mV p-p |

VCTRL draws no DC current, since it only reaches the preamplifier gates. The ramp moves 2 mV a
cycle, so each trip is resolved to about 1 mV.

## Open points

The window is about 12 mV wider at ff_cold than at tt, and about 8 mV narrower at ss_hot, because
the replica current follows VDD and the rppd sheet resistance. The glitch on VCTRL is about 2 fC per
CK edge. On the loop filter it will show as ripple at 75 to 150 MHz, and its effect on the line has
not been checked.
