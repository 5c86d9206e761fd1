* Hundel model bench: detector timing, start control and window flags from edge trials
.include @header@
.include @netlist@
.include @kitcells@
.temp @temp@

vdd vdd 0 @vdd@

* tap-like edges into the phase buffers, each buffer with its real load
vref refin 0 pwl(@ref@)
vfb fbin 0 pwl(@fb@)
vph7 ph7in 0 pwl(@ph7@)
vtap9 tap9in 0 pwl(@tap9@)
xbuf0 refin ref vdd 0 pbuf
xbuf8 fbin fb vdd 0 pbuf
xbuf7 ph7in ph7 vdd 0 pbuf
xbuf9 tap9in tap9 vdd 0 pbuf
cref ref 0 200f
cph7 ph7 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1
xctap9 tap9 0 cap_cmim w=11.5u l=11.5u m=1

ven en 0 pwl(@en@)
xpd ref fb ph7 tap9 en up upb dn dnb long short vdd 0 scpd

* the pump as load, VCP held in the window
vctrl vctrl 0 @vmid@
xbias vctrl vbn vbp ib vdd 0 rbias
vb0 b0 0 0
vb1 b1 0 0
xcp up upb dn dnb b0 b1 ib vctrl vdd 0 cp

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(ph7) v(tap9) v(en) v(up) v(dn) v(long) v(short)
tran @max_step@ @stop@
wrdata detector.txt v(ref) v(fb) v(ph7) v(tap9) v(en) v(up) v(dn) v(long) v(short)
.endc
.end
