# Slow reset when the output inverters also drive the reset

The second try at scpd's own detector took the reset NAND's inputs from upn and dnn, the
inverters that also drive UPB and DNB. It kept the gain near 1 (slope 1.057 at tt) with a
265 ps overlap, but its blind time was 601 ps at tt, hardly better than the 620 ps of the kit
flops at ff_cold, and UPB and DNB crossed UP and DN 11 to 14 ps late.

## Cause

Each inv_1 then drove an inv_2, the keeper gates and two NAND inputs. Its edges took 73 to 75 ps
from the sampling node, once while the reset was raised and again while it was released, and
the release of the NAND output (a 0.6 um PMOS into two reset gates) took another 63 ps. The
extra gate load on upn and dnn also slowed the UPB and DNB paths, while the pass gates of the
UP and DN paths carried only matched dummies.

## Fix

Each half has a separate reset inverter (1.2 um / 0.6 um) on its sampling node, the NAND
and reset gates are larger (1.0 um PMOS, 0.8 um NMOS stacks, 1.2 um reset gates), and the
pull-up of the sampling node is 2.0 um. The blind time fell to 525 ps at tt in the same
scratch trials. The pass gates went from 0.42 / 1.12 um to 0.40 / 1.04 um, which puts UPB and
DNB within -1.9 to +3.3 ps of UP and DN at the three corners.

Figures are from scratch benches/detector_scratch, schematic-level SPICE of the
cell, nominal devices.
