* pdcp: PH0 and FB buffers, scpd, cp, lf and rbias, every bias point in turn with FB skew stepped
${head}

* one detector and pump with its own buffers, filter and bias
.subckt pdcp_point t0_source t8_source en b0 b1 pump vcp vctrl t0 t8 ref fb up dn vdd vss
rt0 t0_source t0 100
rt8 t8_source t8 100
xbuf0 t0 ref vdd vss pbuf
xbuf8 t8 fb vdd vss pbuf
cload0 ref vss 200f
xcfb fb vss cap_cmim w=11.5u l=11.5u m=1
* PH7 high and TAP9 low, as in lock: LONG and SHORT are not read here
xpd ref fb vdd vss en up upb dn dnb long short vdd vss scpd
xcp up upb dn dnb b0 b1 ib pump vdd vss cp
xlf vcp vctrl vss b0 b1 vdd vss lf
xbias vctrl vbn vbp ib vdd vss rbias
xwvbn vbn vss cparasitic C=30f
xwvbp vbp vss cparasitic C=30f
xwib ib vss cparasitic C=10f
.ends

* supply, and EN high from the start through a kit buffer as from the logic
vsup vdd 0 {vdd}
ven en_source 0 {vdd}
xen en en_source vdd 0 sg13g2_buf_1

* PH0 and FB tap sources, band and level of the first point; each point sets its own below
vt0 t0_source 0 pwl(${t0})
vt8 t8_source 0 pwl(${t8})
vb0 b0 0 ${b0}
vb1 b1 0 ${b1}
vlevel level 0 ${level}

* VCP and VCTRL start at the point's level. These sources pull them there through the operating
* point, as .ic would, and carry no current in the transient. Unlike .ic they follow alter, so one
* circuit serves every point.
bholdvcp vcp 0 i = time > 0 ? 0 : 1e10 * (v(vcp) - v(level))
bholdvctrl vctrl 0 i = time > 0 ? 0 : 1e10 * (v(vctrl) - v(level))

* The pump current is read by a 0 V source. The detector starts armed, its ARM flop and start
* latch set by .ic, and with the sampling nodes of UP and DN high (both clear), because a sample
* under mismatch can otherwise start with UP or DN set. The bench checks ARM, UP and DN, so a
* renamed node fails the run.
xpoint t0_source t8_source en b0 b1 pump vcp vctrl t0 t8 ref fb up dn vdd 0 pdcp_point
vmeter pump vcp 0
.ic v(xpoint.xpd.xarm.net5)=${vdd} v(xpoint.xpd.xens.qint)=${vdd}
.ic v(xpoint.xpd.upqn)=${vdd} v(xpoint.xpd.dnqn)=${vdd}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${vectors}
${runs}
.endc
.end
