* Hundel vwin references: operating point with CK low
${head}

vdd vdd 0 {vdd}
vck ck 0 0
vctrl vctrl 0 {vdd/2}
* ACQ low: the keep taps, which are the ones read
xwin vctrl ck 0 vlo vhi vdd 0 vwin

.control
set num_threads=1
op
print v(xwin.reflo) v(xwin.refhi)
.endc
.end
