* scpd start control: restarts with EN stepped over one period, then the FB delay stepped
${head}
.include ${stimulus}

* supply
vsup vdd 0 {vdd}

* taps 0, 7, 8 and 9 from ramps through 100 ohm, as the starved cells drive them
rt0 t0_source t0 100
rt7 t7_source t7 100
rt8 t8_source t8 100
rt9 t9_source t9 100

* phase buffers with their lane loads, wired as in the hundel level
xbuf0 t0 ref vdd 0 pbuf
xbuf7 t7 ph7 vdd 0 pbuf
xbuf8 t8 fb vdd 0 pbuf
xbuf9 t9 tap9 vdd 0 pbuf
cload0 ref 0 200f
cload7 ph7 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1
xctap9 tap9 0 cap_cmim w=11.5u l=11.5u m=1

* EN from the logic, a kit buffer edge
xen en en_source vdd 0 sg13g2_buf_1

* detector loaded by the pump and filter
* The pump gets no IB, so its switches load UP and DN as in the loop while its analog nodes
* stay still, which makes the run five times faster. PRE holds VCP at the starting level.
xpd ref fb ph7 ${tap9} en up upb dn dnb long short vdd 0 scpd
vb0 b0 0 ${b0}
vb1 b1 0 ${b1}
vpre pre 0 {vdd}
xcp up upb dn dnb b0 b1 vdd vcp vdd 0 cp
xlf vcp vctrl pre vdd 0 lf

.option method=trap
.control
set num_threads=1
save v(en) v(up) v(dn) v(ref) v(fb)
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
wrdata start.txt v(en) v(up) v(dn) v(ref) v(fb)
.endc
.end
