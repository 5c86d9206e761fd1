# Real-number model and its bench

model/hundel_model.sv is the loop's analog IP in real numbers, for Verilator (`--binary
--timing`). Every rising and falling CKIN edge walks down the ten cells on its own process,
and each cell takes one eighth of the line delay that the line table gives for the band and
the control voltage at the moment the edge reaches it. The pump, C1, R2, C2, the VBP pole of
rbias and the precharge path are integrated on a 1 ps step, so a correction that lands while
an edge is in the line reaches only its later cells. The testbenches read `real vctrl`
(volts) hierarchically.

| block | model | parameters |
|---|---|---|
| ckin, dcell, pbuf | input delay, then ten cells, each tap through one buffer delay to PH0 to PH7, FB and tap 9 | `input_delay_ps`, `line_delay_ps_bB_NN` at `line_vctrl_v_NN`, `buffer_delay_ps` |
| rbias | one pole from VCTRL to the control that the cells see | `bias_pole_mhz_NN` at `bias_vctrl_v_NN` |
| scpd | REF and FB flops with start control, reset overlap, blind time, LONG and SHORT flops | `detector_clock_ps`, `detector_overlap_ps`, `detector_blind_ps`, `detector_arm_ps`, `long_setup_ps`, `short_setup_ps` |
| cp | source and sink current against VCP for each band, and stray charge at each reset | `pump_source_ua_bB_NN`, `pump_sink_ua_bB_NN` at `pump_vcp_v_NN`, `stray_charge_fc_bB` |
| lf | C1, R2, C2, and PRE pulling both nodes to a level with a time constant | `c1_pf`, `r2_ohm`, `c2_pf`, `pre_level_v`, `pre_tau_ns` |
| vwin | VLO and VHI from VCTRL at each CK4 rising edge, one flag delay later | `vlo_trip_v`, `vhi_trip_v`, `vwin_delay_ps` |
| div4 | CK4 rises on every second CKIN edge and falls on the fourth | `div4_delay_ps` |

The detector follows the transistor cell. The first FB edge after EN sets ARM and DN, and the
REF flop is released `detector_arm_ps` later. UP and DN rise `detector_clock_ps` after their
edges. The edge that completes a pair clears both `detector_clock_ps + detector_overlap_ps`
later, and both flops ignore edges until `detector_blind_ps` after it. LONG is PH7 low at REF
and SHORT is tap 9 high at REF, each seen through its flop's setup, so LONG also sets for
lines under 4T/7.

The parameter file is plain text, one `name value` a line, `#` for comments. The model reads
it at time zero from `+params=PATH` and stops with `$fatal` on a missing file, a missing name
or a line it cannot read. `+vctrl_init=V` starts both filter nodes at V, and `+armed` starts
the detector armed.

## Block benches

tb/model.py runs five decks at the signoff corner, two at a time, and fits the parameters.

| deck | blocks | what is measured |
|---|---|---|
| vwin trips (tb/vwin_trips.py, ramp 0.3 to 0.9 V at 4 mV a CK4 cycle) | vwin | trips and the CK to flag delay |
| tb/model_line.cir | ckin, dline, rbias, pbuf, div4, cp as IB load | FB - PH0 for each band at VDD, 0.85 V, then 0.75 V down to 50 mV below VLO in 50 mV steps; CKIN to PH0, T8 to FB, CKIN to CK4 |
| tb/model_pump.cir | cp, rbias | source and sink current with VCP = VCTRL swept from 0.3 V to VDD; net charge of equal 0.4 ns UP and DN pulses at 600 MHz |
| tb/model_detector.cir | scpd, four pbufs, cp as load | trials in one transient: locked pairs, FB after REF for the blind time, REF after the arming FB for the ARM latency, PH7 and tap 9 moved across REF for the flag setups |
| tb/model_filter.cir | lf, rbias, dline | V(VCP) and V(VCTRL) for 1 A into VCP (C1, R2, C2 at 50 MHz), VBP over VCTRL from 1 MHz to 10 GHz at three points, precharge from 50 mV below VLO |

Nothing is carried between runs or corners. The fitted file is written to the run folder as
model_params.txt, and `--write-case PATH` writes the same file elsewhere. The committed
tests/cases/model_params_CORNER.txt files come from it.

## Model runs and figures

| figure | runs |
|---|---|
| lock_cycles | 300, 375, 450, 525 and 600 MHz, eight release phases (T/8 apart), band chosen as the fastest whose window holds the frequency; PRE for six time constants, then 128 cycles; cycles from release until the error stays within 1% of T of its final mean |
| harmonic_locks | the same frequencies and phases in every band whose delay at VDD is under one period, started from VCTRL = VDD and from the precharge level; a run counts when its last 32 cycles do not hold exactly one period at a settled error |
| beta_min, beta_max | Icp dtau/dV / (C1 + C2) from the model's own tables at every lock point of the bandwidth runs |
| bw_ratio | a 2% reference step from lock at five VCTRL points across the window in each band and at the five frequencies, the error fitted to the loop equation with a next-edge share a and a spread ratio r, then the -3 dB point of the fitted loop |
| unflagged_out_of_range | hundel_ctrl and the model (model/hundel_search_tb.sv) at 0.95 fmin, 1.05 fmax, and 250 and 700 MHz where outside; a search that has not raised FAIL in 4000 cycles counts |

Edges are paired by index, because each rising CKIN edge launches exactly one PH0 and one FB
edge in the model. A line that holds two periods is counted as two.

## Phase step for the loop bench

`model.phase_step(model, frequency_mhz, band, vctrl, step_ps, cycles=32)` runs the model from
VCTRL = vctrl with EN high and the detector armed, lets it settle for 48 cycles, moves every
later reference edge by step_ps, and returns e[n] = t(FB, n) - t(PH0, n + 1) from the cycle of
the late edge on, with the settled error taken off. `model` is a `model.Model(folder, params)`
after `build()`.
