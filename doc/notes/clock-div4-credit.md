# div4 bench: crediting CK4 edges at step boundaries

The first counting rule credited each CK4 edge to the last CK edge before it. In the tt run
(schematic) the CK to CK4 delay was 302 ps at the 3200 MHz step, against a period of 312 ps.
Once the delay passes one period, that rule moves by one CK edge at the next frequency step and
reports a miscount although the divider still counts. The rule now measures the delay in the
first step and credits each CK4 edge to the CK edge nearest to it less that delay.
