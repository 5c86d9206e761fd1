# Plain mirrors left the pump 8 to 14% out of balance

The first cut derived the source through MNC and MPR and the sink from MND, all plain mirrors at L = 1 um. In the tt DC sweep the source came out 14% above the sink at VCP = 0.5 V and 5% above at 0.7 V. The cause is the output conductance of the SG13G2 low-voltage devices, which moves a mirror ratio by about 10% between 0.3 V and 0.6 V of drain voltage even at L = 2 um. We added a quarter-size replica branch and a trim pair that sets the source so that the replica node equals VCP. The mismatch is now under 0.3% over 0.5 to 0.7 V at tt, and under 0.8% everywhere from 0.45 to 0.75 V at the three corners.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
