# vwin, the control window comparators

vwin tells the logic whether VCTRL has left the control window. It has two clocked comparators on
CK4. VLO is set while VCTRL is below the low edge and VHI while it is above the high edge. Both
flags change just after a rising CK edge and hold for the whole cycle.

Each edge comes in two versions, picked by ACQ. With ACQ low the comparators use the keep taps,
which are the trips the loop must stay inside once it is locked. With ACQ high they use the
acquire taps, a few millivolts further in, which the band search must reach before it accepts a
band. Both taps of a side sit on one resistor ladder and go through one comparator, so the
comparator's offset moves them together and the distance between them is set by the ladder
alone. The logic can alternate ACQ from one CK4 cycle to the next.

## Ports

| port | dir | function |
|---|---|---|
| VCTRL | in | control voltage, gate load only |
| CK | in | CK4, 75 to 150 MHz |
| ACQ | in | tap select: high for the acquire taps, low for the keep taps |
| VLO | out | VCTRL below the selected low tap |
| VHI | out | VCTRL above the selected high tap |
| VDD, VSS | supply | |

## Thresholds

The window has to follow the threshold of the starving NMOS (sg13_lv_nmos, L 0.5 um), so both edges
come from a replica of it. A diode-connected NMOS (W 10u, L 0.5u) is fed about 10 uA through a
string of rppd resistors. From VDD down they are 94.5u to refhi, 11.15u to acqhi, 33.2u to acqlo,
4.82u to reflo and 43u to the diode, all 0.5u wide except the two short ones, which are 1u wide
to keep their mismatch down. refhi and reflo are the keep taps, about 0.21 V apart,
with reflo about 0.22 V over the diode voltage. The three middle resistors replace one of 39u, and
the middle one is 0.5u shorter to make up for the extra resistor heads (about 140 ohm each
resistor), so the keep trips stayed within 0.2 mV of where they were. The diode runs in saturation
near threshold, so the taps move with the saturation threshold of the starving device. A 10u x 10u
MIM capacitor on each of the four taps keeps supply, clock and select noise off it.

The acquire taps are placed by the drift margin that the band search needs, see the note on the
acquire window margin.

## Tap select

Each comparator's reference input (the gate of Mloppi or Mhipni, nodes lotap and hitap) is fed by
two transmission gates, one from the keep tap and one from the acquire tap. Every gate device is
W 0.5u, L 0.13u. A small gate keeps the channel charge that it dumps onto the tap low, and with a
tap that is already held by 10u x 10u of MIM the on-resistance of a few kilohm is not what limits
settling. Two inv_1 in series make both select phases from ACQ, so ACQ sees one inv_1 input.

When ACQ changes, the comparator input first follows within about 0.5 ns. The charge it takes
from its new tap then leaves that tap up to a few millivolts off, and the ladder (about 15 kohm
seen from a tap against 150 fF) pulls it back with a time constant of about 2 ns. The vwin bench
(run vwin_trips_final2) runs ACQ alternating every cycle at 150 MHz, changing 200 ps after each CK4 edge as the logic's
register would, and compares both inputs with the static taps of the operating point.

| corner | settled to 1 mV after | error at the sampling CK4 edge |
|---|---|---|
| tt | 3.53 ns | 0.07 mV |
| ss_hot | 3.69 ns | 0.12 mV |
| ff_cold | 3.41 ns | 0.03 mV |

So the input is settled about 3 ns before the edge that samples it, at the fastest CK4. The row
acquire_tap_error holds the error at the sampling edge to 1 mV. The latch kicks the input by about
3 mV just after each CK4 edge, which is after its decision, so the bench leaves it out.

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
13 mV of input. The low comparator compares lotap with VCTRL and the high one VCTRL with hitap.

The schematic is drawn in signal-flow order: the ladder and its capacitors on the left, the tap
selects next to it, then each preamplifier, its latch, the inverters, the SR latch and the output
buffer. Supplies, CK4's local clock, the two select phases and the replica bias go by label, and
every other connection is a wire.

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
is not included either. No mismatch run has been made. The offset is common to the keep and the
acquire trip of a side, and the tap select adds only the mismatch of the short middle resistors.

## Results

The trips come from tb/vwin_trips.py (schematic, run vwin_trips_final2). CK is 150 MHz
from a 50 ohm source with 100 ps edges through a sg13g2_buf_2, and VCTRL ramps slowly up and down
through each selected tap behind 1 kohm and 1 pF, at 2 mV a cycle. Each trip is the mean of the
up and down ramps, and the keep and acquire trips come from two runs with ACQ tied low and high.

| corner | keep VLO | keep VHI | acquire VLO | acquire VHI | low margin | high margin |
|---|---|---|---|---|---|---|
| tt | 0.4977 V | 0.6999 V | 0.5109 V | 0.6830 V | 13.2 mV | 16.8 mV |
| ss_hot | 0.4602 V | 0.6554 V | 0.4728 V | 0.6394 V | 12.6 mV | 16.1 mV |
| ff_cold | 0.5156 V | 0.7304 V | 0.5299 V | 0.7123 V | 14.3 mV | 18.1 mV |

In lock the logic alternates ACQ, so the bench also ramps VCTRL through both taps of a side with
ACQ changing every cycle and sorts the decisions by ACQ. With 2 mV a decision the trips then move
by 0.6 / 1.3 / 1.1 mV at most (tt / ss_hot / ff_cold, alternation_shift_mv of the same runs),
about the resolution. A scratch rerun at a quarter of the step (run
vwin_fine_check, the bench's own functions with finer ramps, ss_hot and ff_cold only)
puts the shifts at 0.5 to 0.8 mV at ss_hot and 0.1 to 0.4 mV at ff_cold, always towards the
other tap of the side, which is what a preamplifier that has not quite settled from the last
cycle would do:

| corner | keep VLO | keep VHI | acquire VLO | acquire VHI |
|---|---|---|---|---|
| ss_hot, ACQ alternating | 0.4607 V | 0.6546 V | 0.4722 V | 0.6399 V |
| ff_cold, ACQ alternating | 0.5157 V | 0.7301 V | 0.5297 V | 0.7126 V |

The threshold Vth is given two ways for W/L 1u/0.5u: extrapolated from the peak gm at Vds 50 mV,
and from the peak slope of the square root of Id at Vds 0.6 V. These and the figures below were
measured on the cell before the tap select was added (the keep trips have moved by less than
0.2 mV since) and were not rerun.

| corner | Vth, linear | Vth, saturation | keep window over linear Vth | keep window over saturation Vth |
|---|---|---|---|---|
| tt | 0.330 V | 0.273 V | +0.167 to +0.369 V | +0.224 to +0.426 V |
| ss_hot | 0.308 V | 0.241 V | +0.153 to +0.347 V | +0.220 to +0.414 V |
| ff_cold | 0.324 V | 0.272 V | +0.192 to +0.406 V | +0.244 to +0.458 V |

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
the replica current follows VDD and the rppd sheet resistance. The closed loop has not yet been run with the
tap select, since the logic does not drive ACQ yet.
