# Charge-kick bench: beta and the correction lag

The loop model needs the line's answer to one pump charge: how much the delay moves in the end
(beta) and how much of that move the next edges see (the correction lag). The charge lands a
few hundred picoseconds after REF, while the edge launched at that REF is already in the line,
and R2, C2 and the rbias VBP pole spread the move over the following edges.

## Bench

tb/kick.py fills tb/kick.cir: ckin, the line, the ten pbufs with the IP's lane loads, the pump,
lf and rbias with the IP's wire loads, at 600 MHz in the band that the search picks (00 at tt
and ss_hot, 01 at ff_cold). VCTRL starts at the loop bench's lock point (0.542 V, 0.617 V and
0.572 V) by an initial condition with PRE low. The pump inputs come from 50 ohm sources. In
cycle 16 they give one comparison as the detector would for FB 200 ps ahead of REF: DN rises
200 ps before UP, and both fall 0.4 ns after UP rises. The charge is read from a 0 V source in
series with the pump output.

The line delay of each edge is FB - PH0, with edges paired by count. The edge launched just
before the charge lands is edge 1. With d0 the mean of the six edges before it and d_final the
mean of edges 9 to 16, beta is (d_final - d0) / 200 ps and lag n is (d_n - d0) / (d_final - d0).

The same run then measures the precharge path (see the note on the start level): PRE rises at
cycle 46, and 0.5 pC is taken out of C1 and later put back, each followed by 50 ns.

| figure | meaning |
|---|---|
| delay_ps | line delay before the kick (near one period) |
| kick_charge_fc | net charge of the comparison |
| kick_after_ref_ps | centre of that charge after the PH0 edge |
| delay_change_ps, beta | final delay change, and it over 200 ps |
| lag1 to lag4 | share of the final change seen by edges 1 to 4 |
| tau_pre_ns, tau_below_ns, tau_above_ns | time to 1/e after PRE rises, after the charge out of C1 and after the charge into it |
| settle_pre_ns, settle_below_ns, settle_above_ns | time to within 2% of the same |
| precharge_level_v | VCTRL with PRE held |
| pre_hold_ck4 | CK4 cycles at 150 MHz that four of the longest time constants need |

## Results

From `signoff sim signoff/hundel.toml kick --corner C`, schematic, lf with C1 at 1.45 pF. VDD is at its
full value from the start. At ff_cold that operating point fails and VCTRL started at 0.21 V, so
the script now stops when source stepping fails. A run with the supply ramped up over the first
nanosecond read a line delay of 3230 ps before the kick, about two periods, and stopped there
too. ff_cold has no figures yet.
The first ss_hot run put the charge 104 ps before PH0, so the kick time is set per corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay_ps | 1596 | 1608 | not measured |
| kick_charge_fc | 10.3 | 10.1 | not measured |
| kick_after_ref_ps | 51 | 54 | not measured |
| delay_change_ps | 27.6 | 13.8 | not measured |
| beta | 0.138 | 0.069 | not measured |
| lag1 | 0.44 | 0.38 | not measured |
| lag2 | 0.83 | 0.82 | not measured |
| lag3 | 0.92 | 0.91 | not measured |
| lag4 | 0.96 | 0.96 | not measured |
| cpu_s | 330 | 342 | not measured |

The edge in the line when the charge lands sees 38 to 44% of the correction, and the fourth
edge still misses 4%.

