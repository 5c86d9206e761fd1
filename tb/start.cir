* scpd start control: restarts at 600 MHz with EN stepped over one period
${head}
.include ${enable}
.param frequency=${frequency} delay=${delay}

* supply
vsup vdd 0 {vdd}

* taps 0 and 8 through 100 ohm, as the starved cells drive them
* The line delay is fixed here, so each tap is a shaped sine with 280 ps edges (20 to 80%),
* the same as a 470 ps ramp. A PWL train would put four breakpoints on every tap cycle.
vs0 s0 0 sin(0 1 {frequency} 0 0 0)
vs8 s8 0 sin(0 1 {frequency} 0 0 {-360 * frequency * delay})
bt0 t0_source 0 v = {vdd} * (0.5 + 0.5 * tanh(0.92 * v(s0)) / tanh(0.92))
bt8 t8_source 0 v = {vdd} * (0.5 + 0.5 * tanh(0.92 * v(s8)) / tanh(0.92))
rt0 t0_source t0 100
rt8 t8_source t8 100

* phase buffers with their lane loads, wired as in the hundel level
xbuf0 t0 ref vdd 0 pbuf
xbuf8 t8 fb vdd 0 pbuf
cload0 ref 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1

* EN from the logic, a kit buffer edge
xen en en_source vdd 0 sg13g2_buf_1

* detector loaded by the pump and filter
* PH7 and TAP9 reach only the flag flops, so they are held low. The pump gets no IB, so its
* switches load UP and DN as in the loop while its analog nodes stay still. PRE holds VCP at
* the starting level.
xpd ref fb 0 0 en up upb dn dnb long short vdd 0 scpd
vb0 b0 0 ${b0}
vb1 b1 0 ${b1}
vpre pre 0 {vdd}
xcp up upb dn dnb b0 b1 vdd vcp vdd 0 cp
xlf vcp vctrl pre b0 b1 vdd 0 lf

.option method=trap
.control
set num_threads=1
save v(en) v(up) v(dn)
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
wrdata start.txt v(en) v(up) v(dn)
.endc
.end
