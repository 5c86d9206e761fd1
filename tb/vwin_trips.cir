* Hundel vwin trip voltages: VCTRL ramped slowly through each selected tap, up and down, at CK4
${head}

* The ramps are centred on the taps that ACQ selects, which the control section reads from an
* operating point before the transient. Between the two fine ramps VCTRL slews in a few cycles,
* and it slews the same way across a gap that a ramp leaves in its middle.
.param lo=0.5 hi=0.7
.param lospan=${lo_span} hispan=${hi_span} step=${step} cycle=${cycle} settle=${settle} slew=${slew}
.param ${fine}
.param t0={settle*cycle} t1={t0+lofine} t2={t1+slew*cycle} t3={t2+hifine}
.param t4={t3+hifine} t5={t4+slew*cycle} t6={t5+lofine}

vdd vdd 0 {vdd}

* CK4 through 50 ohm into a kit buffer standing in for the divider output. With 50 ps edges
* the step size collapsed at a clock edge in a mismatch sample at ff_cold.
vck cksrc 0 pulse(0 {vdd} {cycle/2} 100p 100p {cycle/2-100p} {cycle})
rck cksrc ckin 50
* 5 fF on the buffer input: without it a run stopped on "Timestep too small" at ckin on a CK4
* edge. The old trips read the same to 0.1 uV with it.
cckin ckin 0 5f
xckbuf ck ckin vdd 0 sg13g2_buf_2
cck ck 0 10f

* VCTRL behind the filter resistance, with the filter capacitance
vramp ramp 0 pwl(${ramp})
rramp ramp vctrl 1k
cvctrl vctrl 0 1p

* ACQ low selects the keep taps, high the acquire taps; alternating, the ramps run through both
vacq acq 0 ${acq}

xwin vctrl ck acq vlo vhi vdd 0 vwin
clo vlo 0 5f
chi vhi 0 5f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp centres
op
let lotap = ${lo_centre}
let hitap = ${hi_centre}
echo lotap = $&lotap
echo hitap = $&hitap
alterparam lo = $&lotap
alterparam hi = $&hitap
reset

* ramps
tran ${tmax} ${stop}
wrdata ${table} v(ck) v(vctrl) v(vlo) v(vhi) v(acq)
.endc
.end
