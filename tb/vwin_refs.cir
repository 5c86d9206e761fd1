* Hundel vwin references: operating point with CK low
${head}

vdd vdd 0 {vdd}
vck ck 0 0
vctrl vctrl 0 {vdd/2}
xwin vctrl ck vlo vhi vdd 0 vwin

.control
set num_threads=1
op
print v(xwin.reflo) v(xwin.refhi)
.endc
.end
