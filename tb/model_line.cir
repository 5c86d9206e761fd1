* Hundel model bench: line, bias, buffers and divider, delay against VCTRL in every band
.include @header@
.include @netlist@
.include @kitcells@
.include @dline@
.temp @temp@

* supply through 1 ohm, ramped because the operating point at full supply can fail
vsup supply 0 pwl(0 0 @power_up@ @vdd@)
rsup supply vdd 1

* reference through 50 ohm into ckin, which also clocks div4
vclk clksrc 0 pwl(@clock@)
rclk clksrc ckin 50
xckin ckin inp inn ck vdd 0 ckin
vrstb rstb 0 pwl(0 0 @power_up@ 0 @reset_end@ @vdd@)
xdiv ck rstb ck4 vdd 0 div4
cck4 ck4 0 10f

* line and bias, VCTRL and band stepped together
vctrl vctrl 0 pwl(@vctrl@)
vb0 b0 0 pwl(@b0@)
vb1 b1 0 pwl(@b1@)
xline inp inn vbn vbp b0 b1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdd 0 dline
xbias vctrl vbn vbp ib vdd 0 rbias

* the pump as IB load, idle, its output on VCTRL
vup up 0 0
vupb upb 0 @vdd@
vdn dn 0 0
vdnb dnb 0 @vdd@
xcp up upb dn dnb b0 b1 ib vctrl vdd 0 cp

* phase buffers with lane loads, FB and tap 9 with their MIM dummy loads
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
cph0 ph0 0 200f
cph1 ph1 0 200f
cph2 ph2 0 200f
cph3 ph3 0 200f
cph4 ph4 0 200f
cph5 ph5 0 200f
cph6 ph6 0 200f
cph7 ph7 0 200f
xcfb fb 0 cap_cmim w=11.5u l=11.5u m=1
xctap9 tap9 0 cap_cmim w=11.5u l=11.5u m=1

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckin) v(t8) v(ph0) v(fb) v(tap9) v(ck4)
tran @max_step@ @stop@
wrdata line.txt v(ckin) v(t8) v(ph0) v(fb) v(tap9) v(ck4)
.endc
.end
