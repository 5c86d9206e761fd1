* Hundel start-up: scpd's blind time after the first comparison, one trial per line delay
@HEAD@
vsup vdd 0 {vdd}

* REF and FB through their phase buffers and lane loads
vref ref_source 0 pwl(@REF@)
rref ref_source ref_in 50
vfb fb_source 0 pwl(@FB@)
rfb fb_source fb_in 50
xbref ref_in ref vdd 0 pbuf
xbfb fb_in fb vdd 0 pbuf
cref ref 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1

* detector, EN low between trials
ven en 0 pwl(@EN@)
xpd ref fb 0 0 en up upb dn dnb long short vdd 0 scpd

* the pump, filter and bias behind the detector, filter held at its precharge level
xcp up upb dn dnb 0 0 ib vcp vdd 0 cp
xlf vcp vctrl vdd 0 0 vdd 0 lf
xbias vctrl vbn vbp ib vdd 0 rbias

.option method=trap
.control
set num_threads=1
save v(ref) v(fb) v(dn) v(en)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata startup_blind.txt v(ref) v(fb) v(dn) v(en)
.endc
.end
