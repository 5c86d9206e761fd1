* pdcp: phase buffers, scpd, cp and lf at three bias points, FB skew stepped
${head}
.include ${stimulus}

* one detector and pump with its own buffers, filter and bias
.subckt pdcp_point t0_source t7_source t8_source t9_source en b0 b1 pump vcp vctrl ref fb up dn vdd vss
rt0 t0_source t0 100
rt7 t7_source t7 100
rt8 t8_source t8 100
rt9 t9_source t9 100
xbuf0 t0 ref vdd vss pbuf
xbuf7 t7 ph7 vdd vss pbuf
xbuf8 t8 fb vdd vss pbuf
xbuf9 t9 tap9 vdd vss pbuf
cload0 ref vss 200f
cload7 ph7 vss 200f
xcfb fb vss cap_cmim w=11.5u l=11.5u m=1
xctap9 tap9 vss cap_cmim w=11.5u l=11.5u m=1
xpd ref fb ph7 t9 en up upb dn dnb long short vdd vss scpd
xcp up upb dn dnb b0 b1 ib pump vdd vss cp
xlf vcp vctrl vss vdd vss lf
xbias vctrl vbn vbp ib vdd vss rbias
xwvbn vbn vss cparasitic C=30f
xwvbp vbp vss cparasitic C=30f
xwib ib vss cparasitic C=10f
.ends

* supply and EN
vsup vdd 0 {vdd}
xen en en_source vdd 0 sg13g2_buf_1

* lock point, window bottom and window top; each pump current is read by a 0 V source
${points}

.option method=trap
.control
set num_threads=1
save ${vectors}
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
wrdata pdcp.txt ${vectors}
.endc
.end
