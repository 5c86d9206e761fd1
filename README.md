# Hundel

Hundel is an eight-phase delay-locked loop for the read path of a DRAM PHY on IHP SG13G2
1.2 V CMOS. It takes the 300 to 600 MHz interface clock and gives eight phases, 45 degrees
apart, to the capture flops of four byte lanes (200 fF each). The line delay is held at one
reference period, so the taps are 208 ps apart at 600 MHz and 417 ps apart at 300 MHz.

Acquisition is start-controlled, after Jia and Milor ("A DLL Design for Testing I/O Setup and
Hold Times", IEEE Transactions on VLSI Systems, 2009, the section on the DLL). The filter is
precharged so that the line starts at its shortest delay, and the detector is armed by the
first FB edge after EN. Its first comparison therefore pairs that FB edge with the next
reference edge, the delay can only grow toward one period, and the loop never settles on a
harmonic.

## Block diagram

```
 CKIN -->[ckin]--+--> CK -->[div4]--> CK4 (logic clock, vwin clock)
                 |
                 +-->[dcell0]-t0->[dcell1]-t1-> ... ->[dcell8]-t8->[dcell9]-t9
                              |             |                  |             |
                           [pbuf]        [pbuf]     ...     [pbuf]        [pbuf]
                              |             |                  |             |
                             PH0           PH1        ...     FB           TAP9
                       (lane 200 fF)  (lane 200 fF)     (dummy 200 fF) (dummy 200 fF)

 PH0 (REF), FB, PH7, TAP9 -->[scpd]--UP/DN-->[cp]--VCP-->[lf]--VCTRL-->[rbias]--VBN/VBP--> dcell0..9
                               |              ^ IB                   |      |
                          LONG, SHORT         +----------------------+    [vwin]--> VLO, VHI
```

Every tap from 0 to 8 is the output of an identical cell that drives an identical next cell
and an identical buffer, so PH0 and FB see the same edge, buffer and load and the loop holds
FB - PH0 = T at the lane side. The band bits switch MIM units onto every cell output and set
the pump current in inverse proportion, which keeps the loop gain flat across bands.

| block | file | what it is |
|---|---|---|
| scpd | cells/scpd.sch | PFD of kit flip-flops with start control, LONG and SHORT flags sampled at REF |
| cp | cells/cp.sch | current-steering pump, idle branch held at VCP by a buffer, current = IB times 1, 1/2, 1/3, 1/4 by band |
| lf | cells/lf.sch | C1 (cap_cmim), R2 (rppd), C2 (cap_cmim), precharge to a replica level just above the window |
| dcell | cells/dcell.sch | pseudo-differential current-starved cell with keepers and two-bit switched MIM load |
| rbias | cells/rbias.sch | replica bias: VBN follows VCTRL, VBP from a replica, IB copy for the pump |
| vwin | cells/vwin.sch | two clocked comparators flagging VCTRL below or above the control window |
| ckin | cells/ckin.sch | single-ended clock to the pseudo-differential pair, and CK for div4 |
| pbuf | cells/pbuf.sch | four-stage tapered buffer for 200 fF |
| div4 | cells/div4.sch | Johnson divide-by-4 of kit flip-flops |
| dline | spice/dline.spice | dcell0 to dcell9 with dummy and wire loads |
| hundel | spice/hundel.spice | the analog IP, with BAND, EN and PRE brought out for the logic |

## Results

Every figure below is from the schematic, because no layout exists yet. Each comes from the
bench named in its row, at the corner of its column, in `signoff run signoff/hundel.toml` as CI
runs it on a clean clone. Rows that are not met or not built yet are listed in signoff/pending
with their reason.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lock_typical, lock_corners: the loop starts off lock, locks and holds at 600 MHz | locked = 1 | 1 (band 00) | 1 (band 00) | 1 (band 01) | loop |
| static_phase_error_loop (nominal devices) | within 40 ps | -22.6 ps | -32.6 ps | -18.2 ps | loop |
| ripple_jitter, peak-to-peak over 64 held cycles | at most 8 ps | 0.05 ps | 1.59 ps | 0.07 ps | loop |
| power with 200 fF on every phase | at most 8 mW | 5.27 mW | (4.71 mW) | (7.21 mW) | loop |
| range_low (fmin_mhz) | at most 300 MHz | 144.1 MHz | 85.3 MHz | 236.0 MHz | tuning |
| range_high (fmax_mhz) | at least 600 MHz | 1009.3 MHz | 641.2 MHz | 1481.2 MHz | tuning |
| band_overlap (overlap_pct) | at least 10% | 25.9% | 17.7% | 24.6% | tuning |
| divider_speed (fmax_mhz) | at least 720 MHz | 3200 MHz | 2000 MHz | 4000 MHz | div4 |

Power is judged at tt only, so the other corners are given in parentheses. The tuning figures
are taken between vwin's trip voltages measured at the corner, each moved inward by the
comparator's 15 mV offset budget. In the loop runs the band is preset by bench sources to the
band that the search would pick, because the logic is not built yet.

The loop runs also print the figures that the design review asked for:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cycles from release to settling within 1% of T | 22 | 34 | 26 |
| starting delay after release (``start_delay_ps``) | 928 ps | 1342 ps | 1048 ps |
| largest tap spacing error from T/8 (target 3 ps) | 7.5 ps | 8.6 ps | 30.5 ps |
| LONG, SHORT just after release | 0, 1 | 0, 0 | 0, 1 |
| LONG, SHORT in lock | 0, 0 | 0, 0 | 0, 0 |
| VCTRL in lock | 0.542 V | 0.617 V | 0.572 V |

The remaining rows (static phase error and tap error under mismatch, supply and random
jitter, the model's rows, the logic and its flow) have no bench yet and stand in
signoff/pending. The lock transient at tt and the tuning curves at tt are in
doc/lock_transient.png and doc/tuning.png. Both are generated files, drawn by tb/plot_lock.py
and tb/tuning.py from the CI run's loop and tuning benches at tt (`make plots` draws them again
from the last `make loop` and `make tuning`).

![Lock transient at tt](doc/lock_transient.png)

![Tuning curves at tt](doc/tuning.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45, xschem, the IHP SG13G2 kit under
`$PDK_ROOT` (ihp-sg13g2), Python 3 with the packages in requirements.txt, and `signoff`, the
sign-off command. `signoff` judges every figure against the locked table of limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in
signoff/pending the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and runs the loop bench at tt, printing its figures |
| `make test` | what CI runs: netlists, the pytest suite, `signoff run` on every configuration in signoff/, the CPU time of every bench run, and signoff/pending |
| `make tuning`, `make div4` | one bench at tt |
| `make loop-behavioural` | the loop bench on behavioural stand-ins of the nine cells |
| `make plots` | doc/lock_transient.png and doc/tuning.png from the last tt runs |

The leaf netlists in build/netlist are made from the xschem sources by the Makefile and are
never edited. `.ci/run` installs the Python packages and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | hand-written SPICE levels above the leaves |
| tb/ | bench scripts (signoff command benches), their measurement code, the behavioural cells |
| tests/ | pytest tests of the measurement code |
| signoff/ | the locked table, the sign-off configuration and the pending list |
| doc/ | design review, start-up sequence, design notes and plots |
