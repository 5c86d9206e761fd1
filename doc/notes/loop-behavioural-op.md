# Loop: operating point of the behavioural cells

The behavioural drivers are B-source current pairs whose compliance term saturates, so at the
first Newton step a node whose only active source is saturated has almost no conductance.
ngspice reports a singular matrix (named at x1.vctrl in the loop deck), gmin stepping fails,
and the operating point is found by the transient fallback. The result is correct, with every
tap at its rail and VCTRL at VDD under PRE. A 50 Mohm resistor to VSS on each driven node
removed the hard singularities in the line alone, and the starving overdrive uses a softplus
written so that it cannot overflow. With the transistor scpd mixed in, even the transient
fallback failed, so tb/behavioural.spice now sets a 1 Gohm shunt on every node (about 1 nA at
VDD), and the mixed deck then starts. The remaining warnings are harmless for these cells and
tell nothing about the transistor cells.
