# pdcp bench: one short transient a sample

The pdcp bench (tb/pdcp.py, tb/pdcp.cir, tb/pdcp_op.cir) measures the static phase error of
the detector and pump without the line, so that the row static_phase_error can run its 20
mismatch samples a corner in CI. Each sample is a small operating-point deck and one transient.

## What runs

The transient holds three copies of PH0's and FB's pbufs (200 fF on PH0, the 11.5 um MIM dummy
on FB), scpd, cp, lf and rbias, each biased at its own point:

| point | VCTRL and VCP at the start | band |
|---|---|---|
| bottom | vwin's low reference plus 15 mV | 11 (smallest pump current) |
| lock | where the loop locks at 600 MHz (loop bench, nominal devices) | 00 at tt and ss_hot, 01 at ff_cold |
| top | vwin's high reference less 15 mV | 00 (largest pump current) |

The operating-point deck reads vwin's two reference levels at the corner (and in the sample),
and the 15 mV is vwin's offset budget, as in the tuning bench. The lock point is a table in
tb/pdcp.py (0.543, 0.621 and 0.567 V), because finding it would add a line transient at
600 MHz to every sample. It has to be updated by hand when the line or rbias changes.
The same deck also holds two pumps at each point with VCP held by a source, one with UP and DN
both on and one with DN alone, which give the DC source minus sink current and the sink current.

The detector starts armed. An .ic holds the storage nodes of scpd's ARM flop and start latch high
at the operating point with EN high, as they are in lock, and the sampling nodes of the UP and DN
halves high, so that both start clear.
The bench fails if ARM ever drops or if UP or DN is set at the start. FB is then skewed by -50,
-20 and -80 ps against PH0, one cycle each, and the last two cycles are measured. The tap sources
have 470 ps edges (about 280 ps from 20 to 80%, as in the line).

## Figures

For each measured cycle the bench takes the skew FB - PH0 at the buffer outputs, the UP and DN
widths at VDD/2 and the charge into VCP over one period. The charge is a straight line in UP
minus DN width, whose slope is the sink current where DN is the wider pulse and the source
current where UP is (taken as the sink's times the DC ratio). Its value at equal widths is the
charge the pump delivers when UP and DN are equally wide. The static error `spe_ps` is
the skew where that line crosses zero, with the sign of loop.spe_ps (negative with FB early),
and the worst of the three points is kept. `reset_ps` (the reset overlap, the narrower pulse) and
`mismatch_pct` (DC source minus sink over their mean) of that point are printed beside it.

The error is split at every point into:

| term | figure | how |
|---|---|---|
| detector path skew | `path_<point>_ps` | skew at which UP and DN are equally wide |
| pump mismatch | `pump_<point>_ps` | DC source minus sink current on the reset overlap |
| stray charge | `stray_<point>_ps`, `stray_<point>_fc` | charge at equal widths less the mismatch term |
| FB's MIM dummy against the lane load | `dummy_<point>_ps` | FB's buffer delay less PH0's; a lane buffer at tap 8 would be this much earlier than FB |

`equal_<point>_fc` is the whole charge at equal widths. The dummy term is printed beside the
split, because spe_ps is taken at the buffer outputs as in the loop bench.

Under mismatch every copy and every DC pump has its own devices. The worst of three independent
copies is kept, and the pump and stray terms of a sample mix the transient copy with other
devices in the DC pumps, so they are only indicative there. spe_ps uses the DC pumps only when
the zero lies on the UP side, to scale the sink current to the source.

## Where the time went

The earlier version took 294 CPU-s at tt here (nominal devices, six other ngspice runs on the
machine), against about 180 CPU-s alone in earlier runs. A single copy of its deck took 100
CPU-s for 57 ns: 3767 accepted steps, 15701 Newton iterations, and 110 of its 120 s went to
device evaluation. The PSP models
cost about 27 ms an iteration for the three copies, so the number of iterations is what counts.

| change | effect |
|---|---|
| PH7's and tap 9's pbufs dropped (PH7 held high, TAP9 low, as in lock) | their edges set about a tenth of the steps |
| detector started armed in place of an FB arming edge | arming needs a DN pulse longer than the ARM latency (up to 581 ps), whose charge upsets the pump's trim loop for 20 ns and more; with one settling cycle after it the error came out 3 to 16 ps too small |
| one cycle a skew, two measured, no long pulses | the source current for the split now comes from the DC pumps of the operating point |
| time step at most T/100 | at T/50 the path skew came out 4 ps off and the error 1.5 to 3.6 ps smaller |
| vwin and the DC pumps in a separate operating-point deck | about 3 to 5 CPU-s, none of it in the transient |

Two things did not pay. A 20 ns pause after an arming edge with a coarse step let the trim loop
settle, but the result still moved by up to 2.4 ps between a 10 and a 20 ns pause. A grid of
breakpoints every T/50 through the measured cycles more than doubled the steps, because ngspice
cuts its step to a tenth of the gap after each breakpoint.

Against a reference run with steps of T/100 throughout and an arming edge followed by a 20 ns
pause (tt, nominal devices, schematic), the bench agrees within 1.6 ps at every point:

| point | bench | reference |
|---|---|---|
| bottom | -28.2 ps | -29.8 ps |
| lock | -22.0 ps | -21.3 ps |
| top | -17.1 ps | -15.7 ps |

A sample now takes 34 to 38 CPU-s at each corner (nominal devices, with four to six other
ngspice runs on the machine).

## Found under mismatch

Two faults showed only in mismatch samples. Without the .ic on the UP and DN flops, the operating
point of some samples left one of them set, so the run began with a 1 ns pulse that moved VCP and
the trim loop, and the bottom point read up to -165 ps with a sink current of 54 uA in band 11.
And the detector path skew reaches -22 ps in some samples, which put UP the wider pulse at the
-20 ps step and stopped the fit; the fit now takes cycles on either side.
