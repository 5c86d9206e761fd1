# Loop: band 00 at 600 MHz stays at minimum delay

In the behavioural loop (tb/behavioural.spice, tt, 600 MHz, band 00) the line never leaves
minimum delay. VCTRL sits at 1.14 V, e stays near -1307 ps and LONG is set at lock. The line at
PRE is only about 0.36 ns long, while the detector is blind for about 0.43 ns after each REF edge
(100 ps clock-to-Q, 200 ps through the reset AND, 100 ps reset-to-Q). Start control pairs the
first FB edge with the next REF edge correctly, but the FB edge after that arrives while both
flops are still held in reset and is lost. From then on each REF edge is paired with the FB edge
that it launched itself, so the detector reads a long line and pumps VCTRL back up to the rail.

With the reset AND cut to 40 ps in a copy of the behavioural cells, the same run locks at
VCTRL = 0.603 V, which confirms the cause.

The transistor scpd (schematic netlist, kit flops) was then put into the behavioural loop at tt,
600 MHz, band 01. Its reset holds the flops from about 0.33 to 0.67 ns after REF, and with the
flops' recovery time an FB edge at REF + 0.685 ns is still lost. The line at PRE is 0.685 ns in
band 01, so this run also stays at minimum delay (VCTRL = 1.16 V, e near -968 ps, 295 CPU
seconds). The minimum line delay at PRE therefore has to stay above the detector's blind time
after REF, recovery included, in every band that can be chosen, or the detector has to keep FB
edges that arrive during its reset. This has not been fixed here because it belongs to scpd and
the band plan.
