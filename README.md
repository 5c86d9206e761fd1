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
                 +-->[lead-in]->[dcell0]-t0->[dcell1]-t1-> ... ->[dcell8]-t8->[dcell9]-t9->[end cell]
                                         |             |                  |            |   |
                                      [pbuf]        [pbuf]     ...     [pbuf]       [pbuf] +--> scpd TAP9
                                         |             |                  |            |
                                        PH0           PH1        ...     FB          tap9
                                  (lane 200 fF)  (lane 200 fF)     (dummy 200 fF) (dummy 200 fF)

 PH0 (REF), FB, PH7, t9 -->[scpd]--UP/DN-->[cp]--VCP-->[lf]--VCTRL-->[rbias]--VBN/VBP--> dcell0..9
                             |  ^ EN         ^ IB        ^ PRE  |      |
                        LONG, SHORT          +-----------------------+    [vwin]--> VLO, VHI
                             |                                                       |
                             +--> [hundel_ctrl, on CK4] <-- PH[7:0], VLO, VHI <------+
                                    BAND[1:0], EN, PRE, LOCK, FAIL, register bus
```

Every tap from 0 to 8 is the output of an identical cell that is driven by an identical cell
and drives an identical next cell and an identical buffer, so PH0 and FB see the same edge,
buffer and load and the loop holds FB - PH0 = T at the lane side. The band bits switch MIM
units onto every cell output through transmission gates and set the pump current in inverse
proportion, which keeps the loop gain close across bands.

| block | file | what it is |
|---|---|---|
| scpd | cells/scpd.sch | PFD of two transistor-level halves with a NAND reset, with start control (EN latched while FB is high releases ARM and the DN half together), LONG and SHORT flags sampled at REF by kit flip-flops |
| cp | cells/cp.sch | current-steering pump, idle branch held at VCP by a buffer, current = IB times 1, 1/2, 1/3, 1/4 by band |
| lf | cells/lf.sch | C1 (cap_cmim), R2 (rppd), C2 (cap_cmim), precharge from a copy of vwin's ladder to just above the acquire window's top (0.9 to 5 mV under the keep trip since that tap was raised), and from a tap about 60 mV higher in band 11 |
| dcell | cells/dcell.sch | pseudo-differential current-starved cell with keepers and a two-bit MIM load behind transmission gates |
| rbias | cells/rbias.sch | replica bias: VBN follows VCTRL, VBP from a replica, IB copy for the pump |
| vwin | cells/vwin.sch | two clocked comparators flagging VCTRL below or above the keep window (ACQ low) or the narrower acquire window (ACQ high), one ladder for both |
| ckin | cells/ckin.sch | single-ended clock to the pseudo-differential pair, and CK for div4 |
| pbuf | cells/pbuf.sch | four-stage tapered buffer for 200 fF |
| div4 | cells/div4.sch | Johnson divide-by-4 of kit flip-flops |
| dline | spice/dline.spice | a lead-in cell, dcell0 to dcell9 and an end cell, with dummy and wire loads |
| hundel | spice/hundel.spice | the analog IP, with BAND, EN, PRE and ACQ brought out for the logic |
| hundel_ctrl | rtl/hundel_ctrl.sv | the logic: sequencer, band search, lock watch, tap-code check and registers |
| hundel_model | model/hundel_model.sv | real-number model of the analog IP, with parameters fitted by the model bench |

## Logic

hundel_ctrl runs on CK4 and brings the loop up from reset. It precharges for 8 CK4 cycles and
searches the bands from the fastest one as doc/sequence.rst describes, with vwin on its acquire
window (ACQ high), which lies inside the keep window of vwin's outer trips. VCTRL
below the acquire window at a band's decision time steps to the next slower band, and LOCK
rises after 8 good CK4 cycles in a row (VCTRL inside the acquire window, LONG and SHORT clear,
and the eight synchronised phases forming one cyclic run of three to five ones). After the
decision time a fault must last 2 CK4 cycles before the search acts on it.

While locked, ACQ selects the keep window for six CK4 cycles and the acquire window for two, in
turn. VCTRL outside the acquire window sets DRIFT and the band is kept. VCTRL outside the keep
window in 2 keep samples in a row, or LONG, SHORT or a bad tap code for 2 CK4 cycles, drops
LOCK, and PRE rises one CK4 cycle later to restart the search from the fastest band. The PHY can
restart the search at a time of its choosing with RESTART, and LOCK then falls a cycle ahead of
PRE in the same way. Every flag and tap sample passes two flops. Reset asserts at
once and releases on the second CK4 edge after RSTB rises. doc/notes/logic-search.md gives the
details, the flag latency among them.

| port | direction | width | meaning |
|---|---|---|---|
| ck4 | in | 1 | logic clock, a quarter of the reference |
| rstb | in | 1 | reset, asserted at once, released on the second CK4 edge |
| vlo, vhi | in | 1 each | vwin flags |
| long_flag, short_flag | in | 1 each | scpd flags |
| ph | in | 8 | PH7 to PH0 |
| reg_addr, reg_wdata, reg_write | in | 2, 8, 1 | register bus, written on a CK4 edge |
| reg_rdata | out | 8 | register read, combinational from reg_addr |
| band | out | 2 | B1 B0, 0 is the fastest band |
| en, pre, lock, fail | out | 1 each | registered |
| acq | out | 1 | registered vwin window select (1 acquire window, 0 keep window) |

| address | register | bits | access | reset |
|---|---|---|---|---|
| 0 | CONTROL | 0 ENABLE (0 holds the loop in precharge), 1 FORCE (no search, use FORCED_BAND; with FORCE set, FAIL never rises, and a forced band that cannot hold the reference leaves LOCK low), 3:2 FORCED_BAND, 7 RESTART (write 1, reads 0) | rw | ENABLE 1, others 0 |
| 1 | STATUS | 0 LOCK, 1 FAIL, 3:2 BAND, 4 PRE, 5 EN, 6 DRIFT (VCTRL has left the acquire window while locked, held until the next search starts) | r | PRE 1, others 0 |
| 2 | ATTEMPTS | searches started since reset, held at 255 | r | 1 |
| 3 | FLAGS | 0 VLO, 1 VHI (of whichever window vwin read two CK4 edges before), 2 LONG, 3 SHORT, 4 tap code valid, 5 tap code harmonic, all synchronised | r | 0 |

FORCE and FORCED_BAND take effect at the next start, which the same write can ask for with
RESTART. rtl/hundel_ctrl_cosim.sv wraps the block with one input and one output vector for
ngspice's d_cosim (`make cosim` builds it with vlnggen and runs tb/cosim.cir).

## Results

Every figure below is from the schematic (or from the model, where it says so), because no
drawn block is simulated yet. Each comes from the bench named in its row at the corner of its
column, in the clean-clone CI run of 4fcb44a on two cores (`taskset -c 0,1 bash .ci/run`, which
runs `make test` and `signoff run` on each configuration; 6,593 s in all, over the 90 minutes
that CI aims at, doc/notes/ci-two-cores.md, section The third two-core run).
Rows that are not met or not built yet are listed in signoff/pending with their reason.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lock_typical, lock_corners: the loop starts off lock, locks and holds at 600 MHz | locked = 1 | 1 (band 00, searched) | 1 (band 00, searched) | 1 (band 01, forced) | loop |
| static_phase_error_loop (nominal devices) | within 40 ps | +1.4 ps | -2.2 ps | +4.1 ps | loop |
| ripple_jitter, peak-to-peak over 64 held cycles | at most 8 ps | 0.33 ps | 0.75 ps | 1.12 ps | loop |
| model_agreement, phase-step response against the model | at most 20% | 5.0% | 10.7% | 6.6% | loop |
| power with 200 fF on every phase | at most 8 mW | 5.63 mW | (5.02 mW) | (7.69 mW) | loop |
| range_low (fmin_mhz, acquire window) | at most 300 MHz | 176.0 MHz | 102.5 MHz | 286.9 MHz | tuning |
| range_high (fmax_mhz, acquire window) | at least 600 MHz | 955.4 MHz | 607.3 MHz | 1408.8 MHz | tuning |
| band_overlap (overlap_pct) | at least 10% | 33.0% | 28.6% | 31.6% | tuning |
| acquire_overlap (project row, acquire window at the offset limit) | at least 10% | 15.4% | 10.0% | 16.1% | tuning |
| divider_speed (fmax_mhz) | at least 720 MHz | 3200 MHz | 2000 MHz | 4000 MHz | div4 |
| supply_jitter, 10 mV at 50 MHz on VDD, loop closed, ACQ in its locked pattern | at most 20 ps | 5.8 ps | 18.8 ps | 5.8 ps | supply |
| static_phase_error, mean +- 3 sigma of 20 samples at the 300 MHz lock point | within 40 ps | -18.7, +29.8 ps | -28.8, +28.1 ps | -13.4, +25.6 ps | pdcp |
| tap_error, worst of 20 samples, line at T and T +- 40 ps | at most 15 ps | 20.7 ps | 24.3 ps | 18.2 ps | taps |
| lock_time (model): cycles to 1% of T, worst of frequency and start phase | at most 32 | 26 | 28 | 24 | model |
| harmonic_lock (model): runs ending at other than one period | 0 | 0 of 144 | 0 of 104 | 0 of 160 | model |
| loop_bandwidth (model): closed-loop bandwidth over reference | at most 0.1 | 0.088 | 0.056 | 0.079 | model |
| out_of_range (model and logic): searches out of range without FAIL | 0 | 0 | 0 | 0 | model |
| logic_bench (model, every corner's parameters) | 0 failures | 0 of 103 cases | | | logic |
| logic_reset (Icarus) | 0 unknown outputs | 0 | | | reset |
| start_race (project row): restarts whose first pump pulse is not DN | 0 | 0 of 167 | 0 of 167 | 0 of 167 | start |
| window_flags (project row): wrong LONG or SHORT readings | 0 | 0 | 0 | 0 | flags |
| tap_spacing_systematic (project row), nominal devices | at most 5 ps | 6.9 ps | 7.1 ps | 6.6 ps | spacing |
| start_margin (project row): starting delay less blind time | at least 100 ps | 428 ps | 801 ps | 256 ps | startup |
| drift_margin_lo, drift_margin_hi (project rows): acquire to keep trip less 20 K of drift and three sigma of the ladder | at least 0 mV | 3.08, 7.55 mV | 4.31, 13.67 mV | 1.72, 2.26 mV | vwin |

Power is judged at tt only, so the other corners are given in parentheses. The loop runs at
about 100 steps a cycle with ngspice's trtol kept at 7 (doc/notes/loop-bench.md); ripple_jitter
at ff_cold shows a small kick every 32 cycles that follows the acquire window's two CK4 cycles
in eight (signoff/pending acq_lock_burst). The pdcp samples read each corner's nominal line
delay and vwin's nominal keep and acquire trips from tb/pdcp_line.toml, which the nominal run at the
corner holds to a fresh measurement (rows pdcp_line_table and pdcp_line_table_trips). Every point's
band is the one that the search keeps on the nominal acquire trips, the same for every sample,
and where a die whose low comparator trips within its 15 mV offset budget would keep the next
faster band, that band is a point of its own (rows static_phase_error_lock300_fast and
static_phase_error_lock450_fast). The taps samples and the supply bench read the band and
line of the taps bench's nominal run from tb/taps_line.toml in the same way (row taps_line_table). The tuning figures
are taken between vwin's trip voltages measured at the corner, each moved inward by the
comparator's 15 mV offset budget. range_low and range_high read the acquire trips, because the
search accepts a band only there, and band_overlap reads the keep trips. The keep window's range
is printed as fmin_keep_mhz and fmax_keep_mhz (164.6 to 1030.9 / 96.1 to 662.8 / 268.5 to
1496.6 MHz at tt / ss_hot / ff_cold, with vwin's keep VHI tap raised; note Lock range on the
acquire window). In the loop runs hundel_ctrl acts through d_cosim. At tt and
ss_hot it searches from band 00; at ff_cold the bench writes the band that its own fit picks
into the control register, because the search through band 00 there adds about 400 CPU-s
(doc/notes/loop-forced-band-address.md). The model rows come from the model bench, which
measures the blocks at the corner, fits the model and runs it under Verilator
(doc/notes/model-bench.md).

The loop runs also print the figures that the design review asked for:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cycles from release to settling within 1% of T | 19 | 11 | 22 |
| starting delay after release (`start_delay_ps`) | 965 ps | 1496 ps | 900 ps |
| largest tap spacing error from T/8 | 4.7 ps | 8.1 ps | 1.5 ps |
| VCTRL in lock | 0.540 V | 0.614 V | 0.564 V |

Not met: tap_error and pbuf_delay_sigma (the phase buffers'
mismatch and the line's systematic spacing) and tap_spacing_systematic. With the drawn line in
the loop the tap spacings alternate more than on the schematic, and tap_error is missed before
any mismatch at tt and ss_hot. Random jitter and the logic's flow are not built yet. The delay
line is drawn (`make layout`, doc/notes/dcell-layout.md) but every bench still simulates its
schematic. All of these stand in signoff/pending with their figures and attempts.

The corner crossings (slow and cold, fast and hot at low supply, passives against transistors)
run outside CI as `make crossings`; doc/notes/corner-crossings.md has their figures.

The lock transient at tt and the tuning curves at tt are in doc/lock_transient.png and
doc/tuning.png. Both are generated files, drawn by tb/plot_lock.py and tb/tuning.py from the
loop and tuning benches at tt (`make plots` draws them again from the last `make loop` and
`make tuning`). The committed plots come from the tt runs of the clean-clone CI run of the
stronger pump legs (schematic).

![Lock transient at tt](doc/lock_transient.png)

![Tuning curves at tt](doc/tuning.png)

## Benches

| bench | what it runs | rows |
|---|---|---|
| tuning | ckin, line, rbias, buffers and vwin: delay against VCTRL in every band between vwin's keep trips, and the range and overlap on its acquire trips | range_low, range_high, band_overlap, acquire_overlap |
| vwin | vwin alone: the four trips on slow VCTRL ramps, and both comparator inputs with ACQ alternating every CK4 cycle; ckin, line, rbias and buffers in band 00 at two temperatures for the rate at which VCTRL closes on the keep trips | acquire_tap_error, drift_margin_lo, drift_margin_hi |
| div4 | the divider from 600 MHz up until it miscounts | divider_speed |
| loop | the model bench's fitted model from tests/cases at tt, ss_hot and ff_cold (block benches with the line in bands 00 and 01 only at the crossings), then the whole IP at 600 MHz with hundel_ctrl acting through d_cosim (it searches from band 00 and raises LOCK), and a 25 ps reference step against the model's step response | lock_typical, lock_corners, static_phase_error_loop, ripple_jitter, power, model_agreement |
| supply | the whole IP at 600 MHz with 10 mV of 50 MHz ripple on VDD through 1 ohm, logic outputs from sources, ACQ in hundel_ctrl's locked pattern on the IP's CK4 edges, late by the kit flop's delay from a small deck of its own: one ripple period with VCTRL held, then three with the loop closed. The run fails unless VCTRL carries the ripple's 50 MHz tone, the detector pulses on every cycle and the lock error settles | supply_jitter |
| spacing | line and buffers with nominal devices, every band at 300, 450 and 600 MHz | tap_spacing_systematic |
| start | scpd through its pbufs, EN stepped over one period in 10 ps steps | start_race |
| flags | scpd through the real tap paths, FB skewed by 0, 0.7 and 1.3 T/8 at 300, 450 and 600 MHz | window_flags |
| startup | the IP released from PRE in every band, and the detector's blind time | start_margin |
| model | block benches at the corner (the line table from the committed parameter file at tt, ss_hot and ff_cold), fitted model checked against that file, lock, harmonic, bandwidth and out-of-range runs under Verilator | lock_time, harmonic_lock, loop_bandwidth, out_of_range, model_params_case |
| modelline | the model bench's line deck at tt, ss_hot and ff_cold, checked against the committed line table and the input, buffer and divider delays (tests/cases/model_line_CORNER.txt and model_params_CORNER.txt) | model_line_case |
| logic | hundel_ctrl around the model at each corner's committed parameters (tests/cases/model_params_*.txt) | logic_bench |
| reset | hundel_ctrl in Icarus with unknown inputs during reset | logic_reset |
| pdcp | detector, pump and filter with the two phase buffers at the lock points that the search keeps at 300, 450 and 600 MHz and at the keep window's edges in those bands, from the corner's own line delay, 20 mismatch samples a corner | static_phase_error and one row a point |
| taps | line and buffers at 600 MHz, VCTRL stepped once between points 100 ps either side of one period, spacings judged against T/8 with the line's total at T and T plus and minus 40 ps, 20 mismatch samples a corner that start from the nominal run's band and steps (tb/taps_line.toml) | tap_error, cell_delay_sigma, pbuf_delay_sigma, taps_line_table |
| kick | one known charge on C1 and the next four edges (beta and correction lag), run by hand | none |

Three planted faults are [[fault]] entries of signoff/hundel.toml, each a patch that signoff
applies to a copy of the project. tests/faults/logic_lock_count.patch raises LOCK one cycle
early and is caught by logic_bench. tests/faults/div4_feedback.patch takes the first Johnson
stage's D from its own Q_N, so the divider halves instead of quartering, and is caught by
divider_speed. tests/faults/cp_leg_band_bit.patch wires one of the pump's band legs to the
wrong band bit, so the pump current is wrong in bands 00, 01 and 11, and is caught by lock_time.

## Drawn line

Two blocks are drawn so far, the delay cell dcell and the line dline built from twelve of them,
both by layout/dline.tcl (`make layout`). Every other block is a schematic only. The line is one
row of cells at a 28.0 um pitch, every other cell flipped, with a kit inverter on each OUTN tap
and on both outputs of the lead-in and end cells.

![The drawn line](doc/layout.png)

signoff/dline.toml checks the two drawn blocks on their own at the three corners of the locked
table: the kit's KLayout DRC deck, LVS and extraction on each, and one row on the extracted line,
line_delay. Its bench, tb/dline_delay.cir, runs the line in band 00 at the top of the acquire
window less the comparator's 15 mV offset, and measures T0 to T8 at the taps themselves, with
ckin, rbias, vwin and the phase buffers from the schematic. The LVS schematic is spice/dline.spice without its cparasitic wire
loads, written into build/lvs by the Makefile. A planted fault, tests/faults/dline_tap_labels.patch,
labels the ten tap ports on the OUTN track and is caught by LVS.

The extraction that dline.toml simulates has each drawn device's fingers merged into one
device with ng, with widths, areas and perimeters summed (layout/merge_fingers.py, run by
`make layout` after `signoff extract`, through the `extracted` key of signoff/dline.toml). The
kit's model gives every separate finger the gate fringe of a whole device, while the kit's own
standard-cell netlists write a drawn multi-finger device as one device with ng, so the merged
form is the one that describes the drawing (doc/notes/dcell-fingers.md).

| row | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| line_delay (ns) | 1.055 | 1.708 | 0.697 | at most 1.5 |

The figures come from the merged extraction in run main_delay (`signoff sim signoff/dline.toml
delay`, extracted). The line's own schematic without wire loads gives 1.647 ns at ss_hot at the
same point (run u2_delay_sch), so the drawn line runs at 0.96 of its schematic's speed there. With
every finger a device of its own the extraction read 1.959 ns. The row is missed at ss_hot and
stands in signoff/pending, because the cell itself is too slow there.

signoff/hundel.toml still simulates the schematic line with its cparasitic wire loads. The merged
drawn line reaches 620.4 MHz in band 00 at ss_hot at the keep window's top (tuning bench on a
copy of the project with the extracted line, scratch run u5_tuning_merged) and about 586 MHz at
the acquire window's top less the comparator's 15 mV offset (1 / 1.708 ns, run main_delay,
extracted), so it would miss range_high, which the schematic meets.
The tap nets' wiring is:

| net | wiring (fF) | of which to VDD and VSS (fF) |
|---|---|---|
| T0 to T9 | 17.22 each | 5.27 |
| tn0 to tn9 (OUTN taps, with the metal2 to their inverters) | 18.27 to 18.28 | 6.04 to 6.05 |
| a0, an0 (lead-in outputs) | 18.79, 18.27 | 6.39, 6.09 |
| e0, en0 (end cell outputs) | 16.48, 15.94 | 5.32, 5.03 |
| INP, INN | 2.30 each | 1.14 |

Wiring is the sum of every extracted wire capacitance on the net, to the rails and to other
nets, in the netlist that the pex check of run cfg_signoff_final wrote (capacitance only). The
whole line carries 1507.7 fF of wiring and one dcell 123.2 fF (dline.wiring_fF and
dcell.wiring_fF). `make layout-plot` draws doc/layout.png from build/layout/dline.gds through
KLayout.

## Set-up and use

The project needs these tools on the machine: ngspice 45, xschem, Magic, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` (ihp-sg13g2), Verilator 5 and Icarus Verilog, g++ and patch, Python 3 with the
packages in requirements.txt, and `signoff`, the sign-off command. `signoff` judges every figure against the locked table of limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in
signoff/pending the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and runs the loop bench at tt, printing its figures |
| `make test` | what CI runs: netlists, the layout, the pytest suite, `signoff run` on every configuration in signoff/ (dline.toml and hundel.toml), the CPU time of every command bench run, and signoff/pending |
| `make tuning`, `make loop`, `make model`, `make logic` and the other benches above | one bench at tt |
| `make samples` | the mismatch benches with their 20 samples at every corner, as CI runs them |
| `make model-params` | tests/cases/model_params_CORNER.txt again from model bench runs at the three corners, with the line deck run. The model and modelline benches fail (rows model_params_case and model_line_case) while a file is stale |
| `make pdcp-line-table` | tb/pdcp_line.toml again from nominal pdcp runs at the three corners: the line delay that the pdcp samples read and vwin's nominal keep and acquire trips, which pick every point's band. The nominal run at each corner fails (row pdcp_line_table) while the table is stale |
| `make taps-line-table` | tb/taps_line.toml again from nominal taps runs at the three corners: the band, delay table and measured steps that the taps samples and the supply bench read. The nominal run at each corner fails (row taps_line_table) while the table is stale |
| `make pdcp-breakdown` | the pdcp bench with mismatch on one device group at a time (PDCP_CORNER, PDCP_SAMPLES), and the sigma of each point by group, outside CI |
| `make crossings` | tuning, div4, pdcp, flags and startup at the corner crossings of tb/crossings.toml, outside CI |
| `make cosim` | builds the logic for d_cosim and runs tb/cosim.cir |
| `make loop-behavioural` | the loop bench on behavioural stand-ins of the nine cells |
| `make plots` | doc/lock_transient.png and doc/tuning.png from the last tt runs |
| `make layout` | build/layout/dcell.gds and dline.gds from layout/dline.tcl (Magic), dline's LVS schematic, and the extraction with merged fingers that dline.toml simulates |
| `make fingers` | the finger test cell drawn, extracted and compared in its four descriptions (tb/fingers.cir), outside CI |
| `make layout-plot` | doc/layout.png from build/layout/dline.gds (KLayout's Python through `$PYTHON_EXE`) |

The leaf netlists in build/netlist are made from the xschem sources by the Makefile and are
never edited. `.ci/run` installs the system and Python packages that are missing and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | hand-written SPICE levels above the leaves |
| rtl/ | the logic, hundel_ctrl, and its d_cosim wrapper |
| model/ | the real-number model and its testbenches |
| layout/ | the delay line's Magic scripts, the finger test cell, the finger merge for the extraction, and the script that plots the GDS |
| tb/ | bench decks and scripts (signoff command benches), their measurement code, the behavioural cells |
| tests/ | pytest tests of the measurement code; cases/ (model parameter sets), faults/ (planted bugs) |
| signoff/ | the locked table, the configurations of the IP (hundel.toml) and of the drawn line (dline.toml), and the pending list |
| doc/ | design review, start-up sequence, design notes and plots |
