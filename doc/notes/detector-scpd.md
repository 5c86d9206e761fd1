# scpd, the start-control phase detector

scpd compares PH0 (REF) with the buffered tap 8 (FB) and drives the pump with UP and DN. It is a
two-flop PFD built from kit cells: the REF flop gives UP, the FB flop gives DN, and once both are set
a nand2 and an and2 reset them. Both flops are sg13g2_dfrbp_1 with D tied high. The kit library has
no xschem symbol for sg13g2_tiehi, so an inv_1 with its input at VSS serves as the tie cell.

## Ports

| port | dir | function |
|---|---|---|
| REF | in | PH0, buffered tap 0 |
| FB | in | buffered tap 8 |
| PH7 | in | buffered tap 7, sampled for LONG |
| TAP9 | in | unbuffered dcell9 output, sampled for SHORT |
| EN | in | enable from the logic, synchronous to CK4 |
| UP, UPB | out | REF flop and its complement, to the pump |
| DN, DNB | out | FB flop and its complement, to the pump |
| LONG | out | PH7 still low at REF (line over 8T/7) |
| SHORT | out | tap 9 already high at REF (line under 8T/9) |
| VDD, VSS | supply | |

## Start control

An ARM flop is clocked by FB. The REF flop's reset is the and2 of the PFD reset and ARM, and the
FB flop's reset is the and2 of the PFD reset and ENS. ENS is EN passed through a latch that is
transparent while FB is high (sg13g2_dlhrq_1, reset by EN itself), and ARM's reset is ENS through
an and2 of the same kind and pin as the FB flop's. ARM and the FB flop therefore leave reset
together, and only during FB's high phase or just after its falling edge, never in front of an FB
rising edge. The first FB edge after that sets both ARM and DN, and the REF flop is released about
0.3 to 0.6 ns later. The next REF edge then sets UP and ends the first comparison, so DN is wider
than UP by T - tau, where tau is the line delay from REF to FB. No REF edge before that first FB
edge reaches UP. REF carries a dummy latch gate to match the load that the ENS latch puts on FB.
The note on the EN race gives the failure this replaced.

## Reset and outputs

The reset has no added delay element. The nand2 and and2 (about 0.11 ns at tt) plus the flop's own
reset-to-Q already give a 0.27 to 0.52 ns overlap, and no dead zone shows at any corner. An inverter
pair in this path pushed the ss_hot pulse to 573 ps, which is over T/3 at 600 MHz.

UP and DN are taken from Q_N so that the true and complement paths have equal depth. Q_N goes
through an always-on pass gate (NMOS 0.42u, PMOS 1.12u) and an inv_2 to give UP, and through an
inv_1 and an inv_2 to give UPB. The pass gate has about the delay of the inv_1, so the pairs cross
within about 2 ps. DN and DNB are built the same way.

## LONG and SHORT

Two more dfrbp_1 flops sample PH7 and tap 9 on a buf_1 copy of REF. The kit flop needs about
0.1 ns of setup at tt, so without the buf_1 on its clock LONG was set for lines of 1.07 T and up
instead of 8T/7. The tap 9 edge is slow (150 to 250 ps), so it goes through an inv_1 pair, which
also stands in for the PH0 buffer, and a dlygate4sd1_1 that matches the flag clock delay and
centres SHORT between 0.84 T and 0.91 T.

## Input matching

REF drives the REF flop, a dummy flop clock (the partner of ARM on FB), a dummy latch gate (the
partner of the ENS latch) and the flag clock buf_1. FB drives the FB flop, ARM, the ENS latch and a
dummy buf_1. The buffer input capacitance does not depend on its
output load, so PH0 and FB see the same load. REF and FB also carry equal 2 fF wire loads, and the
four pump lines 3 fF each.

## Results

All figures are from the schematic in scratch benches at 600 MHz unless noted. REF and FB come from
50 ohm sources with 50 ps edges through sg13g2_buf_8 stand-ins for pbuf, each loaded with 200 fF.
TAP9 is a 250 ps ramp through 1 kohm, and each pump line carries 5 fF.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset pulse, UP width at zero skew | 368 ps | 516 ps | 266 ps |
| UP - DN against skew, -40 to +40 ps: slope | 1.017 | 1.040 | 1.015 |
| UP - DN at zero skew | -0.03 ps | 0.03 ps | -0.01 ps |
| worst residual from the linear fit | 0.15 ps | 0.11 ps | 0.15 ps |
| PH0 against FB at the buffer outputs | 0.00 ps | 0.00 ps | 0.00 ps |
| UP/UPB skew, UP rising / falling | 1.6 / 0.6 ps | 0.2 / 2.1 ps | 1.1 / 1.7 ps |
| DN/DNB skew, DN rising / falling | 1.5 / 0.7 ps | 0.2 / 1.5 ps | 1.2 / 1.8 ps |
| supply power near lock | 0.336 mW | 0.294 mW | 0.382 mW |
| blind time (shortest tau still caught) | 781 ps | 1100 ps | 569 ps |
| ARM latency (least FB to REF gap used) | 406 ps | 581 ps | 296 ps |

With cells/pbuf in place of the buf_8 stand-ins (tt only), the reset pulse was again 368 ps, the
worst residual 0.04 ps, PH0 against FB 0.00 ps, the blind time 769 ps and the ARM latency 400 ps,
and the flags were correct at 0.85 T, 1.0 T and 1.2 T.

First comparison after EN, with tau = 1.0 ns (T - tau = 666.7 ps at the pins): at tt DN is
1039.7 ps and UP 359.7 ps wide, so DN - UP is 679.9 ps. At ff_cold DN - UP is 677.7 ps. The extra
13 ps appears because the FB flop is reset while FB is low and the REF flop while REF is high, and
the kit flop's reset-to-Q depends on its clock level. At lock both clocks are high at the reset, so
this does not reach the static phase error. Neither UP nor DN pulsed before the first FB edge after
EN at any corner.

Flag thresholds, found by bisection on the line delay D with PH7 at 7D/8 and tap 9 at 9D/8 (step
0.003 T). The flags are correct at 0.85 T, 1.0 T and 1.2 T at both frequencies and all three corners.

| corner | LONG at 600 MHz | LONG at 300 MHz | SHORT at 600 MHz | SHORT at 300 MHz |
|---|---|---|---|---|
| tt | 1.128 T | 1.138 T | 0.870 T | 0.879 T |
| ss_hot | 1.119 T | 1.131 T | 0.862 T | 0.873 T |
| ff_cold | 1.131 T | 1.138 T | 0.873 T | 0.882 T |

LONG is set above the listed line delay and SHORT below it. Every threshold lies between the
clear and set points of +-0.7 T/8 and +-1.3 T/8.

## Start-up limits

After the first comparison the FB flop is still set, then in reset, until the blind time after the
REF edge has passed. The next FB edge comes tau after that REF edge and is lost if tau is shorter.
The detector then pairs each REF edge with the FB edge that follows it, and UP leads by tau every
cycle. At tt with tau = 0.7 ns the net UP width was 714 ps in every later cycle, which drives the line
toward minimum delay, where it stays. The line's minimum delay from PH0 to FB at the scpd pins must
therefore exceed the blind time (781 ps at tt, 1100 ps at ss_hot, 569 ps at ff_cold).

At the other end, when T - tau is shorter than the ARM latency, the first REF edge is missed and the
first comparison runs to the REF edge after it, so DN is 2T - tau wide (2209.9 ps at ss_hot with
tau = 1.15 ns). The later comparisons are normal. At ss_hot and 600 MHz the two limits leave no
clean window: tau must be at least 1100 ps, and then the first DN is one period too long.
