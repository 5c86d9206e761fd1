* Hundel start-up: starting delay after release in band @BAND@
@HEAD@
vsup vdd 0 {vdd}

* the IP from its operating point with the clock stopped, so its line holds no edge yet
vclock clock_source 0 pwl(@CLOCK@)
rclock clock_source ckin 50
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vrstb rstb 0 pwl(@RSTB@)
vpre pre 0 pwl(@PRE@)
ven en 0 pwl(@EN@)
* ACQ high, as the logic holds it while a band is searched
vacq acq 0 {vdd}
x1 ckin rstb b0 b1 en pre acq ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 long short vlo vhi ck4 vdd 0 hundel
cload0 ph0 0 200f
cload1 ph1 0 200f
cload2 ph2 0 200f
cload3 ph3 0 200f
cload4 ph4 0 200f
cload5 ph5 0 200f
cload6 ph6 0 200f
cload7 ph7 0 200f

.option method=trap
.control
set num_threads=1
save v(ph0) v(x1.fb) v(x1.vctrl)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata startup_b@BAND@.txt v(ph0) v(x1.fb) v(x1.vctrl)
.endc
.end
