* Hundel charge kick: line delay after one pump pulse at the lock point, then precharge recovery
@HEAD@
vsup vdd 0 {vdd}

* reference through 50 ohm
vclock clock_source 0 pulse(0 {vdd} @FIRST@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
rclock clock_source ckin 50
xckin ckin inp inn ck vdd 0 ckin

* line, phase buffers and lane loads as in the IP
vb0 b0 0 @B0@
vb1 b1 0 @B1@
xline inp inn vbn vbp b0 b1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdd 0 dline
xbuf0 t0 ph0 vdd 0 pbuf
xbuf1 t1 ph1 vdd 0 pbuf
xbuf2 t2 ph2 vdd 0 pbuf
xbuf3 t3 ph3 vdd 0 pbuf
xbuf4 t4 ph4 vdd 0 pbuf
xbuf5 t5 ph5 vdd 0 pbuf
xbuf6 t6 ph6 vdd 0 pbuf
xbuf7 t7 ph7 vdd 0 pbuf
xbuf8 t8 fb vdd 0 pbuf
xbuf9 t9 tap9 vdd 0 pbuf
cload0 ph0 0 200f
cload1 ph1 0 200f
cload2 ph2 0 200f
cload3 ph3 0 200f
cload4 ph4 0 200f
cload5 ph5 0 200f
cload6 ph6 0 200f
cload7 ph7 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1
xctap9 tap9 0 cap_cmim w=11.5u l=11.5u m=1

* pump idle but for one comparison, its DN wider than UP, driven through 50 ohm
vup up_source 0 pwl(@UP@)
rup up_source up 50
vupb upb_source 0 pwl(@UPB@)
rupb upb_source upb 50
vdn dn_source 0 pwl(@DN@)
rdn dn_source dn 50
vdnb dnb_source 0 pwl(@DNB@)
rdnb dnb_source dnb 50
xcp up upb dn dnb b0 b1 ib pump vdd 0 cp
vmeter pump vcp 0

* filter and bias, with the IP's wire loads
vpre pre 0 pwl(@PRE@)
xlf vcp vctrl pre b0 b1 vdd 0 lf
xbias vctrl vbn vbp ib vdd 0 rbias
xwvctrl vctrl 0 cparasitic C=15f
xwvbn vbn 0 cparasitic C=30f
xwvbp vbp 0 cparasitic C=30f
xwib ib 0 cparasitic C=10f

* charge taken out of C1 and put into it while PRE is high
ipull vcp 0 pwl(@PULL@)
ipush 0 vcp pwl(@PUSH@)

.ic v(vcp)=@VLOCK@ v(vctrl)=@VLOCK@
.option method=trap
.control
set num_threads=1
save v(ph0) v(fb) v(vctrl) v(pre) i(vmeter)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(ph0) v(fb) v(vctrl) v(pre) i(vmeter)
.endc
.end
