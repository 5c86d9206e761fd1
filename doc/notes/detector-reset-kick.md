# Detector gain of 1.6 from the reset gate's kick

The first version of scpd's own detector halves drove each reset line from an OAI21 whose inputs
were the two sampling nodes (upqn and dnqn) themselves, one stage from the sample to the reset.
Its blind time was 400 ps at tt, but UP - DN grew by 1.65 ps for every ps of skew near zero,
where the kit-flop detector gave 1.02. The extra width always went to the earlier input, so the
detector looked like one with 65 % more gain at lock, and the charge per cycle against skew was
1.6 times as steep as before (0.087 against 0.054 fC/ps, tt, band 00 at the lock level).

## Cause

A sampling node falls slowly at the end of its edge (0.3 V to 0.12 V takes about 80 ps), because
its clock ramps at the pins and its gate load includes the reset gates' PMOS pairs. The reset
line rises while the later node is still in that tail and kicks it through the gate-drain
capacitance, so the delay from the later sample to the reset depended on how long ago the
earlier one had settled. At 60 ps of skew the reset came 13 ps sooner after the later sample
than at zero skew. The same run without the pump gave the same slope, so the pump was not
involved.

Slowing the OAI's PMOS pull-up (0.4 to 1.2 um long) brought the slope down to 1.06 to 1.18,
but only with a reset overlap of 390 to 1170 ps, which gives the blind time back.

## Fix

The reset gates now see each half through an inverter of its own (upset, dnset), apart from the
output stage, and a NAND with split stacks feeds two NAND reset gates. Each reset goes through
three stages instead of one, and the slope is 1.06 to 1.08 at the three corners.

Figures are from scratch benches/detector_scratch (lin2.py and blind.py there,
schematic-level SPICE of the cell, nominal devices).
