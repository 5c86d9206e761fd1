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

Each comparator is a static preamplifier followed by a StrongARM latch, two inverters and an SR
latch of two nor2 cells. The preamplifier has an NMOS pair (W 4u, L 0.5u), an NMOS cascode above
each input device (W 2u, L 0.13u, gate at VDD), rppd loads (w 1u, l 117u) and a tail that mirrors
the replica current. Its gain is about 2.8 at tt and its outputs sit near 1.06 V. A 5u x 5u MIM
capacitor on each output absorbs the latch kick. The cascodes keep the output swing off the drains
of the VCTRL devices, so VCTRL and the resistor taps see almost none of the latch switching. The
StrongARM input pair is W 2u, L 0.25u, and a buf_2 gives both latches a local clock. The inverters
give the two latch outputs the same load whatever the held flag is. Without them the nand2 inputs
loaded the two sides differently, and with the fast latch this held the previous decision for up to
13 mV of input. The low comparator compares reflo with VCTRL and the high one VCTRL with refhi.

## Offset estimate

The kit gives a threshold mismatch of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos,
for each device. Referred to the input, with the preamplifier gain of 2.8:

| source | sigma |
|---|---|
| preamplifier pair, 2 um2 each | 3.9 mV |
| StrongARM pair, 0.5 um2 each, divided by the gain | 2.0 mV |
| total | 4.4 mV |

So 3 sigma is about 13 mV, inside the 15 mV budget. The rppd loads and the cascodes are not
included. Mismatch of the replica and the divider resistors moves both window edges together and
is not included either. No mismatch run has been made.

## Results

The trips come from tb/vwin_trips.py (schematic). CK is 150 MHz from a 50 ohm source with 50 ps
edges through a sg13g2_buf_2, and VCTRL ramps from 0.2 to 1.0 V and back at 2 mV a cycle behind
1 kohm and 1 pF. Each trip is the mean of the up and down ramps. The threshold Vth is given two
ways for W/L 1u/0.5u: extrapolated from the peak gm at Vds 50 mV, and from the peak slope of the
square root of Id at Vds 0.6 V.

| corner | VLO trip | VHI trip | Vth, linear | Vth, saturation | window over linear Vth | window over saturation Vth |
|---|---|---|---|---|---|---|
| tt | 0.497 V | 0.699 V | 0.330 V | 0.273 V | +0.167 to +0.369 V | +0.224 to +0.426 V |
| ss_hot | 0.461 V | 0.655 V | 0.308 V | 0.241 V | +0.153 to +0.347 V | +0.220 to +0.414 V |
| ff_cold | 0.516 V | 0.730 V | 0.324 V | 0.272 V | +0.192 to +0.406 V | +0.244 to +0.458 V |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply power at 150 MHz, VCTRL 0.6 V | 56 uW | 48 uW | 68 uW |
| VCTRL input capacitance (1 MHz, CK low) | 18 fF | 17 fF | 18 fF |
| hysteresis, VLO / VHI | 1.4 / 1.4 mV | 1.5 / 1.5 mV | below 1 mV |
| VCTRL glitch on the loop filter, VCTRL 0.45 to 0.75 V | 0.04 to 0.09 mV p-p | 0.04 to 0.08 mV p-p | 0.04 to 0.12 mV p-p |

VCTRL draws no DC current, since it only reaches the preamplifier gates. The ramp moves 2 mV a
cycle, so each trip is resolved to about 1 mV.

## Open points

The window is about 12 mV wider at ff_cold than at tt, and about 8 mV narrower at ss_hot, because
the replica current follows VDD and the rppd sheet resistance. The closed loop has not yet been run
with the cascoded preamplifiers.
