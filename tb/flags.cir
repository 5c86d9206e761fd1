* scpd window flags: LONG and SHORT through the phase buffers at ${megahertz} MHz, line delay stepped
${head}
.include ${stimulus}

* supply
vsup vdd 0 {vdd}

* taps 0, 7, 8 and 9 from ramps through 100 ohm, as the starved cells drive them; the ramps
* are B sources of time, because a PWL source would put 16 breakpoints in every cycle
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

* detector with EN high, loaded by an unbiased pump and the filter
xpd ref fb ph7 t9 vdd up upb dn dnb long short vdd 0 scpd
xcp up upb dn dnb 0 0 vdd vcp vdd 0 cp
xlf vcp vctrl vdd 0 0 vdd 0 lf

.option method=trap
.control
set num_threads=1
save v(ref) v(long) v(short)
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
wrdata flags_${megahertz}.txt v(ref) v(long) v(short)
.endc
.end
