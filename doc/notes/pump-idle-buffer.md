# Idle buffer could not follow VCP above 0.65 V

By the device curves, the 2 um PMOS loads of the idle OTA needed about 0.85 V of source-gate voltage at band 00 currents, which left MI1 with no drain voltage. The idle node stopped near 0.68 V when VCP was 0.75 V, and the net charge per cycle reached -0.24 fC at 0.7 V and -1.0 fC at 0.75 V (tt). Widening the loads to 8 um (four fingers) keeps the idle node within about 10 mV of VCP up to 0.75 V. The charge at 0.7 V is now 0.045 fC.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
