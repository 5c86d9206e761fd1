# Loop bench operating point at ff_cold

With band 01 preset at ff_cold, the loop bench stopped at the operating point ("timestep too
small", trouble with node vdd), while band 00 at the same corner had started. The cross-coupled
keepers of the line give the DC solution at full supply more than one state, as the tuning bench
had already found. The bench now ramps VDD up from 0 V over the first nanosecond.

The ramp brought a second failure at tt: at release the line was still longer than one period.
After the ramp C1 and C2 charge from 0 V through the precharge replica, with a time constant of
about 13 ns, and PRE was released after only 14 ns. PRE is now held for 36.5 cycles (61 ns at
600 MHz), and the runs at all three corners start at 0.93 to 1.34 ns and lock (CI run of the
loop bench, schematic).
