# Loop gain too high with half of IB

The pump was first set to Icp0 = IB/2 in band 00, for an IB of 30 to 200 uA. The tuning bench
then measured IB = 260 uA at the window middle at tt and a band-00 line gain of 6.5 ns/V, so
beta = Icp Kdl / (C1 + C2) came out near 0.44 with C1 + C2 = 1.92 pF, above the 0.33 bound
that the correction lag allows. The pump's input diode now has 48 fingers in place of 24, so
Icp0 = IB/4 (65 uA at tt). From the same tuning figures beta is then about 0.22 at tt, 0.19 at
ss_hot and 0.28 at ff_cold in band 00 at the window middle (hand calculation, schematic).
