* Hundel start-up: starting delay in every band, and the detector's blind time
@HEAD@
* supply through 1 ohm, ramped up because the operating point at full supply can fail to converge
vsup supply 0 pwl(0 0 @RAMP@ {vdd})
rsup supply vdd 1

* the IP, released once in each band; the clock pauses while the band changes
vclock clock_source 0 pwl(@CLOCK@)
rclock clock_source ckin 50
vb0 b0 0 pwl(@B0@)
vb1 b1 0 pwl(@B1@)
vrstb rstb 0 pwl(@RSTB@)
vpre pre 0 pwl(@PRE@)
ven en 0 pwl(@EN@)
x1 ckin rstb b0 b1 en pre ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 long short vlo vhi ck4 vdd 0 hundel
cload0 ph0 0 200f
cload1 ph1 0 200f
cload2 ph2 0 200f
cload3 ph3 0 200f
cload4 ph4 0 200f
cload5 ph5 0 200f
cload6 ph6 0 200f
cload7 ph7 0 200f

* blind time: one trial per line delay, EN low between trials
vref ref_source 0 pwl(@REF@)
rref ref_source ref_in 50
vfb fb_source 0 pwl(@FB@)
rfb fb_source fb_in 50
xbref ref_in ref vdd 0 pbuf
xbfb fb_in fb vdd 0 pbuf
cref ref 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1
vden den 0 pwl(@DEN@)
xpd ref fb 0 0 den up upb dn dnb dlong dshort vdd 0 scpd

* the pump, filter and bias behind the detector, filter held at its precharge level
xcp up upb dn dnb 0 0 ib vcp vdd 0 cp
xlf vcp vctrl vdd vdd 0 lf
xbias vctrl vbn vbp ib vdd 0 rbias

.option method=trap
.control
set num_threads=1
save v(ph0) v(x1.fb) v(x1.vctrl) v(en) v(ref) v(fb) v(dn) v(den)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(ph0) v(x1.fb) v(x1.vctrl) v(en) v(ref) v(fb) v(dn) v(den)
.endc
.end
