# Clock cells: ckin, pbuf and div4

These three cells carry the clock into and out of the delay line. ckin turns the single-ended
interface clock into the INP/INN pair for dcell0 and a copy CK for the divider. pbuf buffers
each tap onto its 200 fF lane (PH0 to PH7) or onto the FB dummy load. div4 divides CK by four
for the logic and for vwin. Every figure below is from schematic netlists (make
build/netlist/NAME.spice) in ngspice at 600 MHz unless a frequency is given.

## ckin

CKIN drives an input inverter and a second inverter (node x), which serves both phase paths and
the CK copy. INP is two inverters after x. INN is an always-on transmission gate and one
inverter after x, so both sides have two stages and see the same load on x. The TG is sized
(0.4/0.8 um) so that its delay matches the first INP inverter at tt, ss_hot and ff_cold, and
the two output drivers are identical with the P/N ratio set for equal rise and fall.

We tried cross-coupled keepers between INP and INN as well. They left the skew within 3 ps at
the three corners but raised it to 10 ps at the skewed mos_fs corner, because the keepers'
own switching threshold moves the crossing, so they were left out.

| figure (schematic, bench: 50 ohm source, 50 ps edges, 10 fF per side, div4 on CK) | tt | ss_hot | ff_cold |
|---|---|---|---|
| INP/INN skew, INP rising / falling (ps) | -0.6 / -0.2 | +0.3 / -2.1 | -0.5 / -0.3 |
| CKIN to INP delay (ps) | 129 | 182 | 94 |
| INP edge 20-80% rise / fall (ps) | 51 / 46 | 77 / 73 | 32 / 31 |
| CK edge 20-80% rise (ps) | 24 | 33 | 19 |
| ckin and div4 supply power (mW) | 0.135 | 0.122 | 0.149 |

The INP/INN edge is sharper than a tap edge (150 to 250 ps). dcell0 is there to give tap 0 a
starved edge, so this only matters if dcell0 turns out to pass part of its input slope to its
output. Slowing the drivers with longer gates was tried first (L 0.26 to 0.5 um). It gave
120 to 230 ps edges, but the rise/fall imbalance of the slow drivers then showed up directly
as skew (up to 135 ps with L 0.5 um, about 10 to 25 ps with L 0.26 um).

## pbuf

pbuf is four inverters with a taper of about 2.5 (NMOS 1.2, 1.5, 3.5 and 7 um, PMOS 1.4, 3,
8 and 17 um). The first stage has an NMOS of 1.2/0.32 um to get gate area for threshold
matching while keeping the input under 8 fF. The wide devices are split into fingers of about
4 um.

| figure (schematic, input edge 150 to 250 ps 20-80%, 200 fF load) | tt | ss_hot | ff_cold |
|---|---|---|---|
| input capacitance (fF) | 7.40 | 7.04 | 7.85 |
| delay, rising output (ps) | 211 to 225 | 290 to 313 | 154 to 164 |
| delay, falling output (ps) | 240 to 272 | 316 to 353 | 186 to 211 |
| output edge 20-80% rise / fall (ps) | 63 / 64 | 89 / 93 | 44 / 48 |
| power at 600 MHz (mW) | 0.276 | 0.246 | 0.310 |
| delay sigma estimate, 150 / 250 ps input edge (ps) | 1.6 / 2.1 | 2.1 / 2.5 | 1.2 / 1.8 |

The input capacitance is the charge drawn from the source over one input edge divided by VDD,
so it includes the Miller part. The sigma row is not a mismatch run. It adds in quadrature the
delay shift from a one-sigma threshold offset on each device, with the kit's mismatch
coefficients (3.9 mV um NMOS, 2.2 mV um PMOS), and leaves out the current-factor term. It
misses the 1.5 ps budget at most corners and edges.

## div4

div4 is a two-flop Johnson counter of sg13g2_dfrbp_1, with D of the first flop from Q_N of the
second and D of the second from Q of the first. RSTB clears both flops, so CK4 starts low and
rises on the second CK edge after reset. CK4 comes from a sg13g2_buf_2 on Q of the second flop,
so the 20 fF of logic clock does not load the counter loop.

The bench (tb/div4.py) runs ckin and div4 on one clock that steps through 600, 720, 800, 900,
1000, 1200, 1600, 2000, 2400, 3200, 4000 and 4800 MHz, 16 cycles each. Each CK4 rising edge is
credited to the CK edge that caused it, and two successive CK4 edges must be exactly four CK
edges apart. fmax_mhz is the highest step before the first miscount.

| figure (schematic, tb/div4.py) | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmax_mhz | 3200 | 2000 | 4000 |
| power_uw at 600 MHz (div4 with its 20 fF load) | 49.0 | 43.8 | 55.0 |
| cpu_s | 62 | 60 | 58 |

At the first failing step CK still swings rail to rail, so the limit is the divider's own.
