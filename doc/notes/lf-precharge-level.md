# Precharge level and the detector's blind time

The first lf pulled VCP and VCTRL to VDD while PRE was high. The detector loses an FB edge
that arrives while its FB flop is still set or in reset after a comparison. The scpd bench put
that blind time at 781 ps at tt, 1100 ps at ss_hot and 569 ps at ff_cold, while the behavioural
loop and the first transistor loop at tt started band 00 from VDD at about 0.36 ns and 0.79 ns.
At 0.36 ns every second FB edge was lost, the reference edge read as "line long" and the pump
held VCTRL at the rail. The transistor run only acquired because its start delay cleared the
blind time by 11 ps.

PRE now connects both filter nodes, through transmission gates, to a replica of the starving
device (NMOS 1u/0.5u, fed from VDD through about 6 kohm of rppd while PRE is high). The
replica sits at about 0.75 V at tt, 0.77 V at ss_hot and 0.73 V at ff_cold (DC operating
point, schematic), a little above the window's top, so the line starts at the shortest delay
the window allows plus a margin, and no longer at the rail. The replica draws no current once
PRE is low.

The replica described here was later replaced by a copy of vwin's VHI ladder, which tracks the
window's top across corners and drives the filter faster (lf-start-level.md).
