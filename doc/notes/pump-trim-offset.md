# Trim pair offset from unequal drain voltages

When the trim tail was doubled, the replica node settled 22 mV below VCP at tt. MT1 had its drain at npd (about 0.6 V) and MT2 had its drain at VDD, and the DIBL of the L = 0.5 um pair turned that difference into an input offset. MT2 now drains into MT4, a diode the size of MPR, so that both drains sit near the same voltage. The offset fell to about 5 mV.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
