# StrongARM kickback on VCTRL

The first vwin put VCTRL and the reference taps straight onto the StrongARM input pairs (W 4u,
L 0.5u). In the trip bench at tt, with VCTRL behind 1 kohm and 1 pF, VCTRL carried 23 to 53 mV
peak-to-peak at each CK edge, and the trips showed 11 mV (VLO) and 20 mV (VHI) of hysteresis. The
tail node swing couples through the input gates, and the charge that lands on a resistor tap
depends on the decision. A static preamplifier in front of each latch (NMOS pair W 4u L 0.5u, PMOS
diode loads W 1u L 1u, tail mirrored from the replica) brought the ripple to 4 to 7 mV and the
hysteresis to about 4 mV. What was left was about 2 fC per clock edge.

That remainder came through the gate-drain capacitance of the VCTRL input devices, whose drains
swung by up to 0.9 V as the latch pairs dumped their gate charge on the preamplifier outputs. The
preamplifiers now have cascodes, rppd loads and small output capacitors, and the latch pairs are
W 2u L 0.25u. On the loop filter the glitch is below 0.12 mV peak-to-peak in all three corners
(schematic). The measurements are in the note on the window comparator kick on VCTRL.
