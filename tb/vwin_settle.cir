* Hundel vwin tap select: the comparator input nodes after each ACQ change, ACQ alternating every CK4 cycle
${head}

.param cycle=${cycle}

vdd vdd 0 {vdd}

* CK4 as in the trips bench
vck cksrc 0 pulse(0 {vdd} {cycle/2} 100p 100p {cycle/2-100p} {cycle})
rck cksrc ckin 50
xckbuf ck ckin vdd 0 sg13g2_buf_2
cck ck 0 10f

* ACQ from the logic's register, 200 ps after the CK4 edge, changing on every cycle as in lock
vacq acq 0 pulse(0 {vdd} {cycle/2+200p} 50p 50p {cycle-50p} {2*cycle})

* VCTRL in mid window behind the filter resistance
vhold hold 0 0.6
rhold hold vctrl 1k
cvctrl vctrl 0 1p

xwin vctrl ck acq vlo vhi vdd 0 vwin
clo vlo 0 5f
chi vhi 0 5f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static taps
op
print v(xwin.reflo) v(xwin.acqlo) v(xwin.acqhi) v(xwin.refhi)

tran ${tmax} ${stop}
wrdata ${table} v(ck) v(acq) v(xwin.lotap) v(xwin.hitap)
.endc
.end
