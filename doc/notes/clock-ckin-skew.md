# ckin: skew from slow output drivers and keepers

The first ckin used output drivers with 0.5 um gates to give INP and INN a tap-like edge of
about 200 ps. The skew came out at 110 ps at tt. INP rises through the PMOS of its driver
while INN falls through the NMOS of its own, so any rise/fall imbalance of the driver appears
as skew, and a slow edge multiplies it. With 0.13 um drivers and the P/N ratio set for equal
rise and fall the skew fell to 2 ps at tt, ss_hot and ff_cold (schematic). Weak cross-coupled
keepers between INP and INN were tried next. They did not improve those corners and raised the
skew from 5 to 10 ps at mos_fs, since the crossing then follows the keepers' own threshold.
The keepers were removed.
