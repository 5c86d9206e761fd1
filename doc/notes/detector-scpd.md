# scpd, the start-control phase detector

scpd compares PH0 (REF) with the buffered tap 8 (FB) and drives the pump with UP and DN. It is a
PFD with two detector halves of its own, built from sg13_lv devices: the REF half gives UP, the FB
half gives DN, and once both are set a NAND and two reset gates clear them. The start control,
LONG and SHORT use kit cells. The kit library has no xschem symbol for sg13g2_tiehi, so an inv_1
with its input at VSS serves as the tie cell.

## Ports

| port | dir | function |
|---|---|---|
| REF | in | PH0, buffered tap 0 |
| FB | in | buffered tap 8 |
| PH7 | in | buffered tap 7, sampled for LONG |
| TAP9 | in | unbuffered dcell9 output, sampled for SHORT |
| EN | in | enable from the logic, synchronous to CK4 |
| UP, UPB | out | REF half and its complement, to the pump |
| DN, DNB | out | FB half and its complement, to the pump |
| LONG | out | PH7 still low at REF (line over 8T/7) |
| SHORT | out | tap 9 already high at REF (line under 8T/9) |
| VDD, VSS | supply | |

## Detector halves

Each half is a true single-phase clock stage with D tied high. While its clock is low and its
reset is low, the precharge node (upcharge, dncharge) is pulled high through two series PMOS.
The clock's rising edge then pulls the sampling node (upqn, dnqn) low through the clock and
precharge NMOS, which sets the half. A high reset discharges the precharge node, and its PMOS
pulls the sampling node high again. The precharge PMOS are cut off while the clock is high, so a
half that is reset with its clock high stays clear until the next rising edge, as a flop would.

The sampling node floats while the clock is low, so a weak keeper (0.15 / 0.5 um) driven from
upn or dnn holds it. The same pair of gates hangs on uptg and dntg as a dummy, which keeps the UP
and UPB paths equally loaded.

| device | W (um) | reason |
|---|---|---|
| precharge PMOS, two in series | 1.2 | the precharge after the reset falls ends the blind time |
| reset NMOS on the precharge node | 0.8 | starts the clearing, a small part of the overlap |
| sampling pull-up PMOS | 2.0 | clears UP and DN, and its edge is in the blind time twice |
| clock and precharge NMOS, in series | 1.2 | sets the half from the slow pbuf edge against the keeper |
| keeper and its dummy | 0.15, L 0.5 | holds the node against leakage, a small fraction of the stack's current |
| reset inverter | 1.2 / 0.6 | feeds the NAND, apart from the output stage |
| NAND both | 1.0 PMOS, 0.8 NMOS stacks | drives both reset gates |
| reset gates | 1.2 | drive the precharge node's reset NMOS and PMOS |

## Start control

An ARM flop (sg13g2_dfrbp_1) is clocked by FB. The REF half's reset (upreset) is high while both
halves are set or while ARM is low, and the FB half's reset (dnreset) is high while both are set
or while ENS is low. ENS is EN passed through a latch that is transparent while FB is high
(sg13g2_dlhrq_1, reset by EN itself), and ARM's reset is ENS through an and2. ARM and the FB half
therefore leave reset only during FB's high phase or just after its falling edge, never in front
of an FB rising edge, and the FB half cannot precharge before FB falls. The first FB edge after
that sets both ARM and DN, and the REF half is released when ARM rises. The next REF edge then
sets UP and ends the first comparison, so DN is wider than UP by T - tau, where tau is the line
delay from REF to FB. No REF edge before that first FB edge reaches UP. REF carries a dummy latch
gate to match the load that the ENS latch puts on FB. The note on the EN race gives the failure
this replaced.

## Reset and outputs

The halves' reset inverters (upset, dnset) feed a NAND (both), which is low while both halves are
set. Its two NMOS stacks take the inputs in opposite order, so neither half's input sits nearer the
output. Each reset is a NAND of both and the half's enable (ARM or ENS), so both resets follow both
through the same gate. The reset has no added delay element. The inverters, NAND and reset gate
plus the half's own clearing give a 138 to 260 ps overlap (pdcp bench), and no dead zone shows at
any corner. The reset gates do not look at upqn and dnqn directly, for the reason given in the note
"Detector gain of 1.6 from the reset gate's kick".

UP and DN are taken from the sampling nodes, which are low while a half is set, so that the true
and complement paths have equal depth. upqn goes through an always-on pass gate (NMOS 0.40u,
PMOS 1.04u) and an inv_2 to give UP, and through an inv_1 and an inv_2 to give UPB. The pass gate
has about the delay of the inv_1, so the pairs cross within 3.3 ps at every corner. DN and DNB are built the
same way.

## LONG and SHORT

Two more dfrbp_1 flops sample PH7 and tap 9 on a buf_1 copy of REF. The kit flop needs about
0.1 ns of setup at tt, so without the buf_1 on its clock LONG was set for lines of 1.07 T and up
instead of 8T/7. The tap 9 edge is slow (150 to 250 ps), so it goes through an inv_1 pair, which
also stands in for the PH0 buffer, and a dlygate4sd1_1 that matches the flag clock delay and
centres SHORT between 0.84 T and 0.91 T.

## Input matching

REF drives the REF half (one precharge PMOS and one clock NMOS), a dummy flop clock (the partner
of ARM on FB), a dummy latch gate (the partner of the ENS latch) and the flag clock buf_1. FB
drives the FB half, ARM, the ENS latch and a dummy buf_1. The buffer input capacitance does not
depend on its output load, so PH0 and FB see the same load. REF and FB also carry equal 2 fF wire
loads, and the four pump lines 3 fF each.

## Results

The start-up, flags, start, pdcp and model benches give the rows, and their figures are in the
notes on those benches. The detector's own figures below come from a scratch bench
(run detector_scratch/lin3.py, schematic netlist of the cell, nominal devices): PH0 and
FB from 470 ps ramps through 100 ohm into their pbufs (200 fF on PH0, the MIM dummy on FB),
the pump in band 00 (band 01 at ff_cold) with VCP held at the lock level by a source, 600 MHz,
and FB skewed from -60 to +60 ps, one cycle a skew after five warm-up cycles. The same bench
was run on the kit-flop cell for comparison.

| figure | tt | ss_hot | ff_cold | kit-flop cell (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| reset overlap, UP width at zero skew | 194 ps | 273 ps | 139 ps | 370 / 524 / 268 ps |
| UP - DN against skew, -40 to +40 ps: slope | 1.082 | 1.078 | 1.063 | 1.022 / 1.017 / 0.983 |
| worst residual from that fit | 0.63 ps | 0.31 ps | 0.59 ps | 0.47 / 0.30 / 0.93 ps |
| charge per cycle against skew: slope | 0.0561 fC/ps | 0.0601 fC/ps | 0.0476 fC/ps | 0.0539 / 0.0564 / 0.0452 fC/ps |
| worst residual from that fit, in skew | 1.5 ps | 1.5 ps | 1.9 ps | 1.9 / 1.5 / 1.6 ps |
| UPB and DNB against UP and DN | -1.9 to 1.5 ps | -1.6 to 3.3 ps | 0.3 to 3.0 ps | 0.5 to 5.1 ps |
| scpd supply power, PH7 high, TAP9 low | 0.247 mW | 0.218 mW | 0.282 mW | 0.302 / 0.267 / 0.343 mW |

UP - DN at zero skew was 0.56, 4.98 and -1.97 ps (5.24 ps at ss_hot with the kit-flop cell too, so
that part belongs to the bench's buffers). The charge is a straight line through zero with no dead
zone at any corner. Its slope is 4 to 7 % steeper than with the kit flops, as UP - DN grows 6 to
8 % faster than the skew. We did not take this apart. A small remainder of the reset kick of the
first attempt below is the likely cause.

The blind time from the start-up bench's trials (half-period pulses at 300 MHz) is 525, 710 and
388 ps at tt, ss_hot and ff_cold, against 825, 1137 and 620 ps with the kit flops
(run detector_final_startup_C). The model bench's trials (0.35 ns pulses, 50 ps steps)
give 477, 680 and 369 ps, its reset overlap is 197, 276 and 145 ps and its ARM latency 332, 520
and 276 ps (run detector_final_model_C). The flags bench
(run detector_final_flags_C) gives the same LONG and SHORT thresholds as with the kit
flops (LONG 1.144 T everywhere, SHORT 0.856, 0.856 and 0.881 T at tt, ss_hot and ff_cold), and
the start bench at tt (run detector_final_start_tt, 211 CPU seconds) had no bad start
of 167.

The pdcp bench with nominal devices (run detector_final_pdcp_C) gives a static phase
error of 0.3, 9.2 and 10.5 ps at the window bottom, the lock point and the top at tt, -15.4, 2.1
and 2.5 ps at ss_hot and 2.2, 11.0 and 4.8 ps at ff_cold, with 189, 260 and 138 ps of reset
overlap. The kit flops gave -7.1, 8.5 and 11.8 ps, -21.0, 6.1 and 6.8 ps and -2.1, 10.3 and
6.9 ps on the same make-before-break pump. The worst point is better by 1.3 ps at tt and
5.6 ps at ss_hot and worse by 0.7 ps at ff_cold. With 20 mismatch samples a corner
(run detector_final_pdcp20_C) the row static_phase_error gives:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mean - 3 sigma / mean + 3 sigma | -45.3 / +52.8 ps | -77.9 / +37.3 ps | -7.2 / +32.3 ps |
| mean, sigma | 3.7, 16.3 ps | -20.3, 19.2 ps | 12.5, 6.6 ps |
| sigma of the detector path term | 5.4 ps | 7.5 ps | 3.8 ps |
| kit flops, mean - 3 sigma / mean + 3 sigma | -72.1 / +85.3 ps | -119.7 / +99.5 ps | -35.6 / +57.6 ps |
| kit flops, mean, sigma | 6.6, 26.2 ps | -10.1, 36.5 ps | 11.0, 15.5 ps |

The sigma falls by a third to a half at every corner, and the row is now met at ff_cold. It is
still missed at tt (by 5 to 13 ps) and at ss_hot, where the mean moved from -10.1 to -20.3 ps.
The path term's sigma is taken over the three bias points of every sample.

The model bench (run detector_final_model_C) still meets lock_time (26, 25 and 28
cycles), loop_bandwidth and out_of_range at the three corners, and harmonic_lock at tt and
ff_cold. At ss_hot harmonic_lock counts 24 runs where the kit flops gave 8, for the reason in the
note "More harmonic runs at ss_hot with the faster detector". The transistor loop at tt
(run detector_loop_tt, 1265 CPU seconds) locks in band 00 with a static phase error of
1.3 ps, model_agreement 4.5 %, 23 cycles to lock and 5.59 mW. At ss_hot (run detector_loop_ss_hot,
1069 CPU seconds) it locks in band 00 with -2.5 ps, model_agreement 14.5 %, 18 cycles to lock
and 4.98 mW. At ff_cold (run detector_loop_ff_cold, 1607 CPU seconds) it
locks in band 01 with 4.4 ps, model_agreement 1.8 %, 29 cycles to lock and 7.60 mW.

## Start-up limits

After the first comparison the FB half stays set, then in reset, until the blind time after the
REF edge has passed. The next FB edge comes tau after that REF edge and is lost if tau is shorter.
The detector then pairs each REF edge with the FB edge that follows it, and UP leads by tau every
cycle, which drives the line to minimum delay. The line's minimum delay from PH0 to FB at the scpd
pins must therefore exceed the blind time, and the start-up bench checks it in every band
(start_margin).

A line that starts over one period has the opposite need. Its FB edge comes tau - T after a REF
edge, and the kit flops' long blind time used to lose that edge and turn the pairing around.
The new detector catches it at ss_hot for band 01 at 600 MHz and band 10 at 375 MHz, and the
model settles those runs at 2T. The note "More harmonic runs at ss_hot with the faster detector"
has the figures.

## Attempts

The kit flops' blind time was the reason for the start_margin miss at ff_cold (note "Start-up
bench on the latched start control"). These detector designs were tried, with scratch figures
from detector_scratch at tt unless noted.

1. Detector halves as above, with each reset from an OAI21 on upqn and dnqn directly. Blind time
   400 ps, overlap 167 ps, but UP - DN grew 1.65 ps per ps of skew near zero. Dropped, see the
   note "Detector gain of 1.6 from the reset gate's kick".
2. The same with the OAI21's PMOS 0.4 to 1.2 um long, to lengthen the overlap. The slope came down
   to 1.06 to 1.18, but the overlap went to 393 to 1168 ps, which gives the blind time back.
   Dropped.
3. A NAND of upn and dnn (the output inverters) and two NAND reset gates. Slope 1.057, overlap
   265 ps, but blind time 601 ps and UPB 11 to 14 ps late. Dropped, see the note "Slow reset when
   the output inverters also drive the reset".
4. Separate reset inverters and the sizes in the table above, first with 0.36 / 0.96 um pass
   gates. The start-up bench gave start_margin 425, 797 and 281 ps
   (run detector_startup_new_C), but UPB led UP by up to 7.4 ps at ss_hot, so the pass
   gates went to 0.40 / 1.04 um. start_margin is then 426, 797 and 255 ps
   (run detector_final_startup_C). Kept.
