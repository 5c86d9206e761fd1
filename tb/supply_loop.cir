* Hundel supply bench: the IP at 600 MHz with ripple on VDD, VCTRL held and then released, the logic's outputs from sources
${head}
.temp ${temp}

* supply through 1 ohm, ripple from the start
vsup supply 0 pwl(${supply})
rsup supply vdd 1

* reference through 50 ohm
vclk clksrc 0 pwl(${clock})
rclk clksrc ckin 50

* band held, no precharge, reset released before the clock starts, EN raised in a low phase of the clock
vb0 b0 0 ${bit0}
vb1 b1 0 ${bit1}
vpre pre 0 0
vrstb rstb 0 pwl(${reset})
ven en 0 pwl(${enable})

* ACQ as the locked logic drives it: hundel_ctrl's window pattern on the IP's own CK4 edges, each
* edge late by the kit flop's clock-to-output delay and as slow as its edge, both measured apart
vacq acq 0 pwl(${acq})

* the IP with 200 fF on each lane
x1 ckin rstb b0 b1 en pre acq ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 long short vlo vhi ck4 vdd 0 hundel
cload0 ph0 0 200f
cload1 ph1 0 200f
cload2 ph2 0 200f
cload3 ph3 0 200f
cload4 ph4 0 200f
cload5 ph5 0 200f
cload6 ph6 0 200f
cload7 ph7 0 200f

* VCTRL held at the lock point by a source on the IP's own node until the switch opens. The loop
* is open while it is held, and the detector's start pulse goes into the source.
vhold held 0 pwl(${hold})
vrelease release 0 pwl(${release})
shold held x1.vctrl release 0 hold_switch
.model hold_switch sw vt=${threshold} vh=0.1 ron=1 roff=1e12

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${waves}
tran ${step} ${stop}
wrdata ${table} ${waves}
.endc
.end
