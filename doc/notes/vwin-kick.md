# Window comparator kick on VCTRL

The preamplifiers in vwin now have rppd loads, an NMOS cascode above each input device and a small
MIM capacitor on each output. The StrongARM input pairs are smaller, and each latch output drives an
inverter ahead of a nor2 SR latch. With these changes the comparators move VCTRL by at most 0.12 mV
peak-to-peak on the loop filter, where they moved it by about 5 mV before. The trip points stay
within 2 mV of where they were, and the offset estimate and the power hardly change.

## Where the charge came from

We measured the current into the VCTRL pin in the filter bench (below) at tt, with VCTRL at 0.6 V
and the old cell. About 1.4 fC flows into vwin at the rising CK edge, and about 0.7 fC of it comes
back while CK is high. About 2.4 fC flows out at the falling edge and comes back during the low
phase. The net charge over a cycle is below 0.01 fC. In this bench the whole disturbance returns
within the cycle, so it does not need the pump but still moves the line delay while it lasts.

The charge came through the gate-drain capacitance of the VCTRL input devices (Mlopni and Mhippi).
Their drains were the preamplifier outputs, which swung by 0.3 to 0.9 V every cycle. The StrongARM
input pairs (W 4u, L 0.5u) dump their gate charge onto the preamplifier outputs at both clock edges.
When CK falls, the latch tail rises from 0 to about 1 V and pushes the outputs above VDD minus the
PMOS threshold. The PMOS diode loads then turn off, so lopn reached 1.41 V and took most of the
cycle to come back.

## Changes

| change | devices | effect |
|---|---|---|
| NMOS cascode, gate at VDD, W 2u L 0.13u | Mlocn, Mlocp, Mhicn, Mhicp | input drains held near 0.65 V |
| rppd load, w 1u l 117u | Rlon, Rlop, Rhin, Rhip | load never turns off, gain about 2.8 |
| cap_cmim 5u x 5u on each output | Clon, Clop, Chin, Chip | smaller kick voltage on the outputs |
| StrongARM pair W 2u L 0.25u | Mloinp, Mloinn, Mhiinp, Mhiinn | a quarter of the gate charge |
| inverter on each latch output, nor2 SR latch | xilon, xilop, xihin, xihip | equal latch output loads |

The cascode gate can sit at VDD because the output common mode with the resistor loads is about
1.06 V at tt. With VCTRL at the high edge the input device source is about 0.33 V, so the input
devices stay saturated around both trip points. Above about 0.95 V on VCTRL the high input device
goes into triode, which still steers the tail current the right way.

At tt with VCTRL at 0.6 V, the cascode alone took the glitch from 5 mV to 0.74 mV. The output
capacitors brought it to 0.19 mV, and the smaller latch pair to 0.07 mV. We did not use a series RC
at the input, because a local capacitor large enough to filter the kick would show up as about 1 pF
of input capacitance at low frequency.

The higher input common mode makes the StrongARM fast enough that both tail-side nodes reach ground
before the latch regenerates. The race is then decided partly by the load on the two latch outputs.
The nand2 SR latch loads them differently depending on the held flag, and in the trip bench this
gave 25 mV of hysteresis. With an inverter on each output the loads are equal, and the hysteresis
fell to 1.5 mV or less, below the 5.5 mV of the old cell.

## Filter bench

VCTRL is held only by the loop filter: C1 (cap_cmim 31u x 31u, about 1.45 pF), R2 (rppd w 2u
l 2.4u, about 350 ohm), C2 (cap_cmim 13u x 13u) and a cap_cmim of 11.5u x 11.5u (about 0.2 pF)
for the line gates. There is no pump. An initial condition puts C1 and VCTRL at the start voltage,
and the operating point is solved with it before the transient. CK is 150 MHz from a 50 ohm source
with 50 ps edges through a sg13g2_buf_2. The figure is the peak-to-peak VCTRL over the last 10 of
30 cycles, with a 5 ps step (schematic).

| corner | VCTRL 0.45 V | VCTRL 0.6 V | VCTRL 0.75 V |
|---|---|---|---|
| tt, old cell | | 4.98 mV | |
| tt | 0.035 mV | 0.069 mV | 0.094 mV |
| ss_hot | 0.037 mV | 0.066 mV | 0.081 mV |
| ff_cold | 0.041 mV | 0.068 mV | 0.117 mV |

These nine runs were made before the inverters were added. The inverters sit behind the latch and
do not reach the preamplifier. Repeats with the final cell agree within 0.001 mV (tt at 0.6 and
0.75 V, ss_hot at 0.45 V, ff_cold at 0.75 V). At 0.45 V the VLO flag is set and at 0.75 V the VHI
flag is set, so both decisions are covered. The net charge per cycle stays below 0.01 fC in every
run.

## Trip points

From the trip bench of the window comparators (schematic):

| corner | VLO trip, old | VLO trip | VHI trip, old | VHI trip | hysteresis, old | hysteresis |
|---|---|---|---|---|---|---|
| tt | 0.497 V | 0.497 V | 0.701 V | 0.699 V | 5.5 mV | 1.4 mV |
| ss_hot | 0.461 V | 0.461 V | 0.657 V | 0.655 V | 5.5 to 9.5 mV | 1.5 mV |
| ff_cold | 0.515 V | 0.516 V | 0.731 V | 0.730 V | 5.5 mV | below 1 mV |

## Open points

The loop run that first showed the problem pointed to about 25 fC per CK4 cycle that the pump had
to correct. The filter bench shows no net charge from vwin with either cell, so that figure is not
explained here, and the closed loop has to be run again with this version of vwin.
